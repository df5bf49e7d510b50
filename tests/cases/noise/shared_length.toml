# Lengths that share 400 um between the lists
training_um = [100, 400, 1600]
unseen_um = [150, 400, 2000]
