# Sample whose pair has no line, because every line serves drivers alone
stack = "tests/cases/stacks/asap7_kit.toml"
drivers = ["INVx1_ASAP7_75t_R"]
pairs = [["BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]]
receiver = "INVx1"
input_slew_ps = 20

[[lines]]
layer = "M4"
cases = "drivers"
lengths_um = [250, 1000]
