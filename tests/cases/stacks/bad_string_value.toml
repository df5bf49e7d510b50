# Permittivity given as a string
permittivity = "2.2"
