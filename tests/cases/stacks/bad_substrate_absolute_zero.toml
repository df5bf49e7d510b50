# Substrate at absolute zero
substrate_temperature_c = -273.15
