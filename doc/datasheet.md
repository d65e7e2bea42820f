# MAKVIC datasheet

MAKVIC converts a differential voltage of 0.05 to 0.9 V into a square wave of 10 MHz/V for a counter. An attenuating V-I converter keeps both ends of its 25 kOhm conversion resistor at the input common mode while it halves the input, a steered bidirectional integrator charges a 5-bit trimmed capacitor, and a window comparator on a 0.5 V reference reverses the current at 0.475 V and 0.275 V. It runs from 1.08 to 1.32 V over -40 to 105 C on IHP SG13G2.

This edition covers the channel at the three corners, in a 20-sample mismatch run and at the crossings of doc/crossings.md, with the core of integrator, trim_array, comp and latch drawn and simulated from its extraction (doc/layout.md). The calibration logic and the model are not built yet, and the routes between the drawn blocks are not drawn.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | |
| en | input | CMOS | 1 runs the channel, 0 stops the bias and the converter, presets the ramp to 0.45 V and holds fout low. The high comparator stays powered, so a small supply current remains. |
| vinp, vinn | input | 0.05 to 0.9 V differential at V_CM 0.6 V, V_CM 0.45 to 0.75 V at 0.5 V | measured voltage |
| vcalp, vcaln | input | 0.8 V differential at V_CM 0.6 V | calibration reference |
| vref | input | 0.5 V | threshold reference, 100 kOhm load |
| cal | input | CMOS | 1 selects the calibration reference |
| trim4 to trim0 | input | CMOS | capacitor code, 16 is mid-code, a higher code gives a lower frequency |
| fout | output | CMOS, 50 fF | square wave, duty 50.24 to 50.40% at 0.5 V at the three corners |

## Characteristics

Each figure comes from the whole run of `.ci/run` on a fresh clone of commit cd7df93, at tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C) and ff_hot (ff, 1.32 V, 105 C). Integrator, trim_array, comp and latch are simulated from their C-only extraction, the other blocks from their schematics. Each frequency is taken from the channel's operating point over the last whole periods of its record, which lie within 0.1% of their mean. The trim span is read by that rule from the trim records of the later whole run on 3f14232, whose other figures equal those of cd7df93. Start-up is missed at ss_cold, and also at the other supply and temperature corners with slow transistors and at 1.08 V with fast transistors (Crossings of the ranges, section Start-up at the supply and temperature corners). The trim span is missed at every corner. Both stand on the pending list.

| Parameter | Condition | tt | ss_cold | ff_hot | Unit | Limit |
|---|---|---|---|---|---|---|
| Output frequency | 0.5 V, mid-code | 4.814 | 4.029 | 5.790 | MHz | 3.75 to 6.25 |
| Sensitivity before trim | 0.1 to 0.9 V, mid-code | 9.837 | 8.190 | 11.89 | MHz/V | 7.5 to 12.5 |
| Offset before trim | mid-code, intercept of the 0.1 to 0.9 V line | -43.0 | -22.4 | -74.6 | kHz | reported |
| Trim span | 0.8 V calibration reference, smaller of the frequency changes at codes 31 and 0 against 16 | 23.85 | 23.80 | 23.71 | % | at least 25 |
| Linearity error | best-fit line through eight inputs from 0.05 to 0.9 V (0.05, 0.1, 0.2, 0.35, 0.5, 0.65, 0.8, 0.9 V) | 0.452 | 0.412 | 0.465 | % FS | at most 1 |
| Start-up | first edge of either sense after en from which every half-period is within 2% of its settled length, worst of 0.05, 0.5, 0.9 V | 1.69 | 3.80 | 1.73 | us | at most 2 |
| Phase margin, upper main loop | lowest of 0.05, 0.5, 0.9 V | 62 | 70.6 | 58.9 | deg | at least 45 |
| Phase margin, upper attenuator loop | lowest of 0.05, 0.5, 0.9 V | 61.1 | 60.8 | 52.5 | deg | at least 45 |
| Phase margin, lower main loop | lowest of 0.05, 0.5, 0.9 V | 68.9 | 70.7 | 63.5 | deg | at least 45 |
| Phase margin, lower attenuator loop | lowest of 0.05, 0.5, 0.9 V | 58.4 | 64.9 | 52.4 | deg | at least 45 |
| Bias start-up | after en and after a slow supply ramp | 0.555 | 0.629 | 0.479 | us | at most 1 |
| Sensitivity over mismatch | 20 seeds at tt, mid-code | 9.593 to 10.09 | | | MHz/V | 7.5 to 12.5 |
| Common-mode change | V_CM 0.45 to 0.75 V at 0.5 V | 0.652 | | | % | at most 1 |
| Power | 0.9 V, every source | 0.228 | | | mW | at most 0.5 |

## Transfer curve

![Frequency against input at tt](plots/transfer_tt.png)

![Frequency against input at ss_cold](plots/transfer_ss_cold.png)

![Frequency against input at ff_hot](plots/transfer_ff_hot.png)

Frequency against V_d at mid-code and the error from the best-fit line through eight inputs from 0.05 to 0.9 V (0.05, 0.1, 0.2, 0.35, 0.5, 0.65, 0.8, 0.9 V), bench linearity on circuit/channel.spice with the core extracted, at tt, ss_cold and ff_hot, whole run of `.ci/run` on cd7df93, drawn by `make plots`. Linearity error 0.45%, 0.41% and 0.47% of full scale.

![Drawn core](plots/core_layout.png)

The drawn core, from left to right integrator, trim_array, comp and latch, as written by `make layout` on c6d3742 and rendered by `python3 -m layout.plot`.

## Operation

After en rises the bias settles in 0.55 us at tt (0.63 us at ss_cold, bias_startup), the converter follows, and the ramp leaves its 0.45 V preset. The first valid edge comes 1.66 us after enable at 0.05 V and 1.69 us at 0.5 V at tt. A counter that starts on rising edges alone can see its first valid edge up to half a period later, which misses 2 us at 0.05 V at tt (2.72 us in the start-up records of the whole run on 3f14232, read by rising edges alone). At 0.05 V the converter settles slowly, so the first valid edge comes 3.80 us after enable at ss_cold, and the start-up row is missed there. At ff_hot it comes 1.73 us after enable. The frequency is f = V_d / (4 R_S C dV) less the loop delay, which the window compensation narrows the window for. The trim code changes C from 3.29 pF (code 0) through 5.23 pF (code 16) to 7.03 pF (code 31) at tt on the extracted array (bench trim_capacitance, `signoff sim` at tt on e95e543). About 12 ns of each period at 0.8 V is loop delay that does not grow with C, so on the calibration reference code 31 lowers the frequency by only 23.85% and code 0 raises it by 50.6% at tt.
