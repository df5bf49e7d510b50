# Noise bench that CI runs: every driver against itself, and four ordered
# pairs of two cells with the aggressor first
stack = "tests/cases/stacks/asap7_kit.toml"
drivers = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R", "NAND2x1_ASAP7_75t_R", "XOR2x1_ASAP7_75t_R"]
pairs = [["BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R"], ["INVx1_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"],
         ["NAND2x1_ASAP7_75t_R", "XOR2x1_ASAP7_75t_R"], ["XOR2x1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]]
receiver = "INVx1"
input_slew_ps = 20

# M2 stops at 1000 um, because a 2400 um M2 line needs about 19,000 time points
[[lines]]
layer = "M2"
lengths_um = [250, 1000]

[[lines]]
layer = "M4"
lengths_um = [250, 1000, 2400]

[[lines]]
layer = "M7"
lengths_um = [250, 1000, 2400]

[[lines]]
layer = "M9"
lengths_um = [250, 1000, 2400]
