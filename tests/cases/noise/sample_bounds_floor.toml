# Sample that sets the time floor just past 2 ps
stack = "tests/cases/stacks/asap7_kit.toml"
drivers = ["INVx1_ASAP7_75t_R"]
receiver = "INVx1"
input_slew_ps = 20

[[lines]]
layer = "M4"
lengths_um = [250, 1000]

[bounds]
time_floor_ps = 2.001
