# Width is read from the LEF and cannot be set here
[layers.M4]
width_um = 0.030
