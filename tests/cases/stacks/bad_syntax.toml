# Table header without its closing bracket
[layers.M4
thickness_um = 0.048
