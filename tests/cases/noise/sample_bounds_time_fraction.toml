# Sample that sets the time fraction just past 5 %
stack = "tests/cases/stacks/asap7_kit.toml"
drivers = ["INVx1_ASAP7_75t_R"]
receiver = "INVx1"
input_slew_ps = 20

[[lines]]
layer = "M4"
lengths_um = [250, 1000]

[bounds]
time_fraction = 0.0501
