# Substrate temperature given as text
substrate_temperature_c = "cold"
