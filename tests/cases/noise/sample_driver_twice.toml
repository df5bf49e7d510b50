# Sample that lists one driver twice
stack = "tests/cases/stacks/asap7_kit.toml"
drivers = ["INVx1_ASAP7_75t_R", "BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
receiver = "INVx1"
input_slew_ps = 20

[[lines]]
layer = "M4"
lengths_um = [250]
