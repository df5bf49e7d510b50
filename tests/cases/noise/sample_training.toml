# Sample with training lengths
stack = "tests/cases/stacks/asap7_kit.toml"
drivers = ["INVx1_ASAP7_75t_R"]
receiver = "INVx1"
input_slew_ps = 20
training_um = [100, 400, 1600]

[[lines]]
layer = "M4"
lengths_um = [250, 1000]
