# Sample that widens the time bound to 10 %
stack = "tests/cases/stacks/asap7_kit.toml"
drivers = ["INVx1_ASAP7_75t_R"]
receiver = "INVx1"
input_slew_ps = 20

[[lines]]
layer = "M4"
lengths_um = [250, 1000]

[bounds]
peak_mv = 15
time_fraction = 0.10
time_floor_ps = 2
