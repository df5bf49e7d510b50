# Zero dielectric height
[layers.M2]
height_um = 0
