# Sample whose pair mixes the R and L flavours
stack = "tests/cases/stacks/asap7_kit.toml"
drivers = ["INVx1_ASAP7_75t_R"]
receiver = "INVx1"
input_slew_ps = 20
pairs = [["BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_L"]]

[[lines]]
layer = "M4"
lengths_um = [250]
