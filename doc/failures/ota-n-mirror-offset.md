# ota_n offset from its load mirror

The first folded cascode had a simple NMOS load mirror (l=4u). The mirror diode sat at 0.29 V and the output at gp, near 0.78 V.

- Channel-length modulation on that 0.5 V difference gave an input offset of about 14 mV at tt, and the OTA gain was near 30.
- X1 read 1.064 V against vinp 1.050 V and I_d 17.7 uA at 0.9 V.

Fix: a stacked cascode mirror. ota_n drives only PMOS gates, which stay above 0.55 V, so the mirror has the room. X1 is now 1.0505 V.
