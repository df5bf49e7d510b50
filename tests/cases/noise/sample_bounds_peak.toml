# Sample that sets the peak bound just past 15 mV
stack = "tests/cases/stacks/asap7_kit.toml"
drivers = ["INVx1_ASAP7_75t_R"]
receiver = "INVx1"
input_slew_ps = 20

[[lines]]
layer = "M4"
lengths_um = [250, 1000]

[bounds]
peak_mv = 15.001
