# Substrate just above absolute zero
substrate_temperature_c = -273.1
