# Linearity at ss_cold loses the top of the range

The linearity bench at ss_cold gives 2.06% of full scale against the 1% limit (whole run of 7ab8d92 by .ci/run). At tt and ff_hot the same bench gives 0.37% and 0.36%. The error is a compression at the top. The frequency per volt is 8.08 to 8.24 MHz/V from 0.05 to 0.65 V, then 8.08 at 0.8 V and 7.87 at 0.9 V.

We first took this for loop delay left over by the window compensation. Longer probe runs of the channel show that it is mostly the converter, still settling while the bench counts.

## What the channel shows at ss_cold
Copies of the linearity deck at 0.65 and 0.9 V, run for 6 us on 31e0ed6 (runs B_probe/L_v0_ss_cold_*):

| Input | f at 2.3 to 2.9 us | f after 5 us | x1 at 2.3 us | x1 after 5 us |
|---|---|---|---|---|
| 0.65 V | 5.30 to 5.36 MHz | 5.369 MHz | 0.916 V | 0.925 V |
| 0.9 V | 7.06 to 7.10 MHz | 7.491 MHz | 0.978 V | 1.050 V |

- At 0.9 V the upper attenuator node x1 must follow vinp to 1.05 V, 30 mV below the 1.08 V supply. It creeps up until about 5 us after enable, and I_d with it. The bench counts periods from 2 to 2.9 us, where the frequency is still 5.6% low. This is most of the compression.
- A probe of OTA1 in the same run (run p1, 7ab8d92) shows why. From 2 to 4.5 us x1 sits 50 to 110 mV below vinp, so the input pair is switched and fb rests on the tail at 0.62 to 0.74 V. The slew boost detects a collapsed fb against vdd less a PMOS threshold, about 0.6 V at ss_cold, which fb cannot reach with the tail at 0.74 V. An operating point of the cell alone at ss_cold gives only 64 to 215 nA out for 10 to 110 mV of input, so gp moves the last 8 mV, and va the last 60 mV through the 1.55 pF Miller capacitor, in about 3 us.
- Once settled, f against I_d is smooth. f/I_d rises 1.3% from 0.2 to 0.9 V, so the loop is slightly over-compensated at every corner. The copies sit at the taps, 0.7 to 0.8 V from their sources, so channel-length modulation makes the 1:29 copies about 1:24.5 in effect.

## Cause
The upper main loop at ss_cold and full scale settles in about 5 us, since ota_n has only its small-signal current when its inputs sit near vdd. The slew boost that helps elsewhere cannot switch on there. The start-up row shows the same settling since its record reaches the settled output.

## Fix
- The two slew-boost detectors of ota_n (xdet on fb, xbu on fa) are 8 um wide instead of 1 um. In weak inversion they now pass the boost current with fb on the tail at ss_cold, and they stay off at balance. An operating point of the cell at ss_cold with 1.05 V inputs gives 510 nA out for 110 mV of input, against 215 nA before. At ff_hot they leak about 20 nA at balance.
- A probe of the channel at ss_cold and 0.9 V (run p4, b77fbe4 with the wider detectors) settles to within 1% of its final period 2.1 us after enable, where it was still 6.5% slow at 2.7 us.
- Check: linearity at ss_cold 0.55% of full scale (`signoff sim signoff/makvic.toml linearity --corner ss_cold --samples 0`, run d1_linearity_ss_cold). Stability at the three corners (runs d1_stability_CORNER): lowest margins 62.0, 61.1, 69.0 and 58.5 degrees at tt, 70.6, 60.8, 70.7 and 64.9 at ss_cold, 58.9, 52.6, 63.5 and 52.4 at ff_hot (main_n, aux_n, main_p, aux_p), against 63.1, 62.4, 69.1 and 58.5 at tt before.
- The copies still over-compensate slightly. A ratio near 1:33 would take that out and is left for the stretch row.
- With only xdet widened and xbu back at 1 um (runs d2_*), the start-up record at ss_cold was still settling at 6 us and vic_startup at ss_cold took 5.34 us against 4.53 us, so both detectors stay wide. The whole run on d229cd0 gives linearity 0.36%, 0.55% and 0.36% of full scale at tt, ss_cold and ff_hot, and start-up at 0.05 V 3.79 us at ss_cold and 2.12 us at ff_hot, against 2.63 and 1.97 us with the narrow detectors (signoff sim on b77fbe4).
