# Substrate below absolute zero
substrate_temperature_c = -300
