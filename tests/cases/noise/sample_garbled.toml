# Sample cut off in a list
drivers = ["INVx1_ASAP7_75t_R"
