# Misspelt global key
permitivity = 2.2
