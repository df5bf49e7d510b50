# Sample whose line names an unknown kind of case
stack = "tests/cases/stacks/asap7_kit.toml"
drivers = ["INVx1_ASAP7_75t_R"]
receiver = "INVx1"
input_slew_ps = 20

[[lines]]
layer = "M4"
cases = "arcs"
lengths_um = [250]
