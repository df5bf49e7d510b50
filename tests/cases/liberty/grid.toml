# Table grid of the driver cells' Liberty. The kit's own 7 x 7 template gives
# the input transitions 5 to 320 ps and the first seven loads. Three more loads
# carry the axis past the effective capacitance of a 2400 um line on the ASAP7
# stack, which is below the line's whole Cg + 2 Cc of 303 fF (19.4 and 53.5 fF
# per 1000 um on M4 in the SPEF of make spef-reads). The transitions 120 and
# 240 ps are added because on the kit's seven the table error at the centre
# of the 160 to 320 ps cells reached 0.65 of 5 % or 2 ps (NAND2x1_ASAP7_75t_R
# at ff, run char-grid7-ff), which leaves little room for the sign-off's own
# runs. With them the worst centre of the CI sample is 0.42 (runs char-ci-tt,
# char-ci-ss and char-ci-ff).
#
# The load 17.28 fF is added for the default arcs of XOR2x1. Their delay is the
# larger of the two side states' at each grid point, and the two cross between
# 11.52 and 23.04 fF, so the bilinear value at the centre of that cell ran up
# to 3.2 ps over the slower state. XOR2x1_ASAP7_75t_SL at ss, A to Y falling,
# missed by 1.02 of 5 % or 2 ps at 60 ps and 17.28 fF, and every flavour of
# XOR2x1 reached 0.77 to 0.98 at some corner (runs char-xor2-ten-loads-tt, -ss
# and -ff on tests/cases/liberty/grid_without_17p28.toml).
slews_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
loads_ff = [0.72, 1.44, 2.88, 5.76, 11.52, 17.28, 23.04, 46.08, 92.16, 184.32, 368.64]

# Input transition of the pin capacitance runs
capacitance_slew_ps = 20

# DC sweeps of every channel-connected block, in shares of VDD. The input
# axis reaches past both rails like the output axis, because the internal
# node of BUFx4 overshoots to 0.730 V on a 0.7 V supply at tt with 5 ps input
# edges (test CharBuffer.InternalNodeStaysOnTheInputAxis).
[dc]
input_low = -0.3
input_high = 1.3
input_step = 0.1
output_low = -0.3
output_high = 1.3
output_step = 0.1
