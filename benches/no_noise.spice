* Silent noise sources for decks that count no frames
vrf_noise rf_echo rf_ac dc 0
vvth_noise vth_noise VSS dc 0
