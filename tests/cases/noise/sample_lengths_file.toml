# Sample of the old form, with a lengths file and a layer list
lengths = "tests/cases/noise/lengths.toml"
stack = "tests/cases/stacks/asap7_kit.toml"
drivers = ["INVx1_ASAP7_75t_R"]
receiver = "INVx1"
input_slew_ps = 20
layers = ["M4"]
