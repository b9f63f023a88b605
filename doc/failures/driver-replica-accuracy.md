# Replica held the pads low

With a 1 um long OTA (8 um input pair, 2 um loads) the replica loop gain was 22 dB at tt and the replica node settled at 193.4 mV instead of 200 mV, so the receive pads swung 383 mVppd in the first driver run at tt. The error is the OTA's finite gain together with its systematic offset, because vbp and the diode side of the NMOS mirror sit at different voltages. A 32 um by 4 um input pair in weak inversion with 8 um by 4 um loads gave 199.1 to 208.9 mV over the four corners, still 4.5% high at ff_cold where vbp rises to 0.61 V. A narrow input pair in strong inversion made it worse (215.8 mV at ff_cold), because the offset scales inversely with the pair's transconductance. Lengthening the mirror to 8 um brought the replica to 196.5 to 204.9 mV over the corners, at the cost of a phase margin of 80 instead of 85 degrees. The figures are from the operating point and AC analysis of the driver deck cut to 0.1 ns.
