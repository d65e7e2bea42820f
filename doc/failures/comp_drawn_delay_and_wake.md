# Drawn comparator slower than its schematic

With the four core blocks drawn and the channel running on their C-only extraction, the comp bench (`signoff sim signoff/makvic.toml comp --samples 0`, N = 29) missed two rows at ss_cold.

| Figure | Schematic, wire loads estimated | Extracted, N = 29 |
|---|---|---|
| comp_delay_hi_slow at ss_cold | 3.97 ns | 5.62 ns |
| comp_loop_residual at ss_cold | 0.27 ns | 1.16 ns |
| comp_loop_residual at tt, ff_hot | | 0.71, 0.57 ns |
| comp_wake at ss_cold | 14.3 ns | 15.02 ns |

## Cause
- The extraction puts 3 to 11 fF on each preamplifier and gain-stage node (d2 10.9 fF against 6.7 fF on d1, e and f about 3 fF each), where the cparasitic estimates were smaller. Every linear stage lags the ramp by its gain times C over gm, so the loop delay grows by 0.8 to 1.6 ns. The copy ratio N had been set for the schematic's delay.
- Wake-up was already near its limit on the schematic. A probe of the ss_cold run deck (a copy of the run deck with more probes) shows the tail drains falling 0.22 V when pwr rises, which pulls ib 32 mV down through the Cgd of 72 um of tail fingers. The 4 uA diode takes ib back with a time constant near 5 ns, and the tail current overshoots 45% and stays outside 5% for 15 ns. Ready, charged by a 1:1 copy of the diode, rises at 14.5 ns. The extracted 21 fF on ib, 14 fF of it to vdd, added the last 0.7 ns.

## Fix
- N follows the drawn comparator: the window copies are 1:22 (xwl 2.18 um, xwh 0.73 um), so that the compensation matches the 3.7 ns mean delay at ss_cold and the residual at tt and ff_hot stays small.
- The ib diode is 8 um in four fingers and carries 8 uA (xohi and xolo in the bias block doubled). Its gm takes back the kick in about half the time and the ready source, equal to the diode, charges rd twice as fast. The tails keep their widths and currents. The tail bank is drawn with 38 fingers, two drain strips for ib.
- `signoff sim signoff/makvic.toml comp --corner CORNER --samples 0` on 6034e0e, with comp, trim_array and latch extracted and the bias block, the window string and the flip-flop schematic:

| Corner | comp_loop_residual | comp_wake | Cell current at VH |
|---|---|---|---|
| tt | 0.074 ns | 5.60 ns | 72.6 uA |
| ss_cold | 0.350 ns | 7.50 ns | 40.3 uA |
| ff_hot | 0.105 ns | 4.83 ns | 121.9 uA |

The schematic alone with N = 22 over-compensates by 0.63 ns at ss_cold (the same bench with --schematic), so the schematic and the drawn comparator no longer share one N. The channel rows run on the drawn core.
