# Sample whose M2 lengths differ between drivers and pairs, with M3 for drivers alone and M4 for both
stack = "tests/cases/stacks/asap7_kit.toml"
pairs = [["BUFx4_ASAP7_75t_SL", "INVx1_ASAP7_75t_SL"]]
receiver = "INVx1"
input_slew_ps = 10

[[lines]]
layer = "M4"
lengths_um = [600]

[[lines]]
layer = "M2"
cases = "pairs"
lengths_um = [250, 1000]

[[lines]]
layer = "M3"
cases = "drivers"
lengths_um = [150]

[[lines]]
layer = "M2"
cases = "drivers"
lengths_um = [2400]
