# Attenuator loops without margin once the OTAs were rebuilt

With the folded-cascode OTAs the stability bench at tt printed -20 to -60 degrees on aux_n and aux_p at 0.05, 0.5 and 0.9 V, while the main loops had 65 to 90 degrees.

- Cause, first: with the main loop closed, the attenuator loop also carries the main loop gain, so below the main crossover its phase sits near -180 degrees. Its crossover must lie well above the main one.
- Cause, second: above 1/(2 pi R_Z C_M) the main loop gain stays flat at about 2 gm(OTA) R_Z. With 12 uS and 42 kOhm that plateau was near 0 dB from 5 to 17 MHz, so the main loop never left the attenuator band.
- Cause, third: the attenuator loop has its own poles near 15 to 25 MHz, from the divider at m1 (-20 degrees at 10 MHz), from x1 and from the mirror of its OTA.
- Fix: each OTA runs its tail at 0.4 of its ib, the main OTAs take the 1 uA lines (ib_n2, ib_p2, gm near 5 uS) and the attenuator OTAs the 3 uA lines. The mirrors are small, the main loops sit at 0.27 to 1.3 MHz and the attenuator loops at 0.7 to 4.3 MHz.
- Check: the lowest margin over the three inputs and corners is 47.0 degrees (aux_n, 0.9 V, ss_cold), and the lowest main margin 48.8 degrees (main_n, 0.9 V, ss_cold).
