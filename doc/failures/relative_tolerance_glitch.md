# A looser relative tolerance made a false fout glitch

The whole run at reltol 1e-4 costs more CPU than CI can give, so we tried reltol 1e-3 (with chgtol 1e-16). Each run is `signoff sim signoff/makvic.toml BENCH --corner C --samples 0`.

| Bench and corner | reltol 1e-4 | reltol 1e-3 |
|---|---|---|
| channel tt | 4.9273 MHz, 15845 time points | 4.9299 MHz, 8356 time points |
| midcode tt | 10.036 MHz/V, 35091 points, 562 s | 10.048 MHz/V, 20899 points, 310 s |
| midcode ss_cold | 7.833 MHz/V | 7.838 MHz/V |
| linearity ss_cold | 2.07% of full scale | 1.97% of full scale |
| startup ss_cold | 7.07 us | 6.90 us |
| startup ff_hot | 1.95 us | 5.58 us |

The 1e-4 runs are on ea662b8 (midcode ss_cold and linearity ss_cold on 31e0ed6), the 1e-3 runs on 6ad654d with the same circuits. The CPU figures were taken with about ten runs sharing the eight cores.

## What went wrong
At ff_hot and 0.05 V the 1e-3 run shows three fout edges within 5 ns at 3.876 us. A probe of that run (latch nodes, ramp and taps from 3.7 to 4.0 us) shows fout, qb and pwr_hi jumping within one accepted step as the ramp crosses VL, while q and rb stay high, and the ramp moving by 3.5 mV in the same step. No device can do this in 0.3 ns. It is a Newton solution on the wrong side of a trip that the looser error control accepted. The start-up measure then takes the glitch as a wrong half-period and reads 5.58 us.

## Fix
We keep reltol 1e-4 for every bench. The channel decks get a time-out of an hour, since with every core busy the longest deck (linearity, 51 us) takes more than the default half hour.

## Operating point of mismatch samples
With reltol 1e-4 and the default sparse solver, 4 of the 20 mismatch samples of midcode (seeds 1, 5, 11 and 20 of the draw) failed their operating point. Every gmin and source stepping failed and the node voltages went to NaN. A nodeset of the nominal operating point, on any one of several blocks, let them converge, and so did the KLU solver with no nodeset. We took `klu` in the simulator options for every bench, which finds the operating point of all four.
