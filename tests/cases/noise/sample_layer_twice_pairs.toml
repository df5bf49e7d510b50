# Sample that lists M4 for pairs twice, once through a line for both kinds
stack = "tests/cases/stacks/asap7_kit.toml"
drivers = ["INVx1_ASAP7_75t_R"]
receiver = "INVx1"
input_slew_ps = 20
pairs = [["BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]]

[[lines]]
layer = "M4"
lengths_um = [250]

[[lines]]
layer = "M4"
cases = "pairs"
lengths_um = [1000]
