# The committed grid of tests/cases/liberty/grid.toml less the load 17.28 fF,
# for the default-arc check of XOR2x1 on the grid without it (runs
# char-xor2-ten-loads-tt, -ss and -ff of the three XOR2x1 flavours):
#   imtide characterise --corner ss --cells XOR2x1_ASAP7_75t_R XOR2x1_ASAP7_75t_L
#     XOR2x1_ASAP7_75t_SL --grid tests/cases/liberty/grid_without_17p28.toml
#     --run char-xor2-ten-loads-ss --library-folder build/lib-ten-loads
slews_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
loads_ff = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64]

capacitance_slew_ps = 20

[dc]
input_low = -0.3
input_high = 1.3
input_step = 0.1
output_low = -0.3
output_high = 1.3
output_step = 0.1
