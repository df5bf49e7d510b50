# Sample that names a Pade form
stack = "tests/cases/stacks/asap7_kit.toml"
drivers = ["INVx1_ASAP7_75t_R"]
receiver = "INVx1"
input_slew_ps = 20
pade = "delayed"

[[lines]]
layer = "M4"
lengths_um = [250, 1000]
