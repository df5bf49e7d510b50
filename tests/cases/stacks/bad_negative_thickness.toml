# Negative thickness
[layers.M7]
thickness_um = -0.064
