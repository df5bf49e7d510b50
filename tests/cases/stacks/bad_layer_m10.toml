# Layer above the top of the kit
[layers.M10]
thickness_um = 0.080
