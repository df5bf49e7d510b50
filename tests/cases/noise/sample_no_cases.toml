# Sample with neither drivers nor pairs
stack = "tests/cases/stacks/asap7_kit.toml"
drivers = []
receiver = "INVx1"
input_slew_ps = 20

[[lines]]
layer = "M4"
lengths_um = [250]
