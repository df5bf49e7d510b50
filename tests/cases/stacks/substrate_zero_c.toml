# Substrate at 0 C, the temperature of the ff corner
substrate_temperature_c = 0
