# CI sample of the noise bench, pairs too, on the lengths of a random draw, a score
# and not a gate. Its misses stand as draw:noise:20261221: rows of signoff/pending.
lengths = "tests/cases/draw/lengths_20261221.toml"
stack = "tests/cases/stacks/asap7_kit.toml"
drivers = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R", "NAND2x1_ASAP7_75t_R", "XOR2x1_ASAP7_75t_R"]
pairs = [["BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R"], ["NAND2x1_ASAP7_75t_R", "XOR2x1_ASAP7_75t_R"]]
receiver = "INVx1"
layers = ["M4", "M7"]
input_slew_ps = 20
pade = "paper"
time_scale = true
