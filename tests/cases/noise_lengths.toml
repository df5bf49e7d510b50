# Lengths of the noise bench in um. The driver fit sees only the training
# lengths; the bench judges the model on the unseen ones. The two lists must
# not share a length.
training_um = [100, 400, 1600]
unseen_um = [150, 250, 600, 1000, 2000]
