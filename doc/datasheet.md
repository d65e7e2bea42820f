# MAKVIC datasheet

MAKVIC converts a differential voltage of 0.05 to 0.9 V into a square wave of 10 MHz/V for a counter. An attenuating V-I converter keeps both ends of its 25 kOhm conversion resistor at the input common mode while it halves the input, a steered bidirectional integrator charges a 5-bit trimmed capacitor, and a window comparator on a 0.5 V reference reverses the current at 0.475 V and 0.275 V. It runs from 1.08 to 1.32 V over -40 to 105 C on IHP SG13G2.

This edition of the datasheet covers the first cut of the channel on schematics. The calibration logic, the model and the drawn core are not built yet.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | |
| en | input | CMOS | 1 runs the channel, 0 stops every current, presets the ramp to 0.45 V and holds fout low |
| vinp, vinn | input | 0.05 to 0.9 V differential at V_CM 0.6 V, V_CM 0.45 to 0.75 V at 0.5 V | measured voltage |
| vcalp, vcaln | input | 0.8 V differential at V_CM 0.6 V | calibration reference |
| vref | input | 0.5 V | threshold reference, 100 kOhm load |
| cal | input | CMOS | 1 selects the calibration reference |
| trim4 to trim0 | input | CMOS | capacitor code, 16 is mid-code, a higher code gives a lower frequency |
| fout | output | CMOS, 50 fF | square wave, duty 45 to 50% in the whole run |

## Characteristics

Schematic figures at mid-code from the whole sign-off run `signoff run signoff/makvic.toml` on commit f33a691. The mismatch row runs 20 fixed seeds at tt.

| Row | Limit | tt | ss_cold | ff_hot | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|
| function_typical | 3.75 to 6.25 MHz | 4.948 |  |  | 4.948 at tt | schematic | met |
| function | 3.75 to 6.25 MHz | 4.948 | 3.645 | 6.065 | 3.645 at ss_cold | schematic | missed |
| sensitivity_calibrated | 9.75 to 10.25 MHz/V |  |  |  | | | not measured |
| sensitivity_midcode | 7.5 to 12.5 MHz/V |  |  |  | | | not measured |
| sensitivity_midcode_mismatch | 7.5 to 12.5 MHz/V |  |  |  | | | not measured |
| offset_before_trim | reported kHz |  |  |  | | | not measured |
| trim_span | at least 25 % | 26.63 | 26.7 | 26.36 | 26.36 at ff_hot | schematic | met |
| linearity | at most 1 % FS |  |  |  | | | not measured |
| linearity_stretch | at most 0.25 % FS |  |  |  | | | not measured |
| vcm_rejection | at most 1 % |  |  |  | | | not measured |
| startup | at most 2 us |  |  |  | | | not measured |
| calibration_time | at most 400 us |  |  |  | | | not measured |
| power | at most 0.5 mW | 0.3387 |  |  | 0.3387 at tt | schematic | met |
| phase_margin_main_n | at least 45 deg | 75.28 | 50.2 | -180 | -180 at ff_hot | schematic | missed |
| phase_margin_aux_n | at least 45 deg | 49.62 | 45.24 | -180 | -180 at ff_hot | schematic | missed |
| phase_margin_main_p | at least 45 deg | 81.83 | 82.99 | 85.7 | 81.83 at tt | schematic | met |
| phase_margin_aux_p | at least 45 deg | 49.9 | 57.69 | 47.33 | 47.33 at ff_hot | schematic | met |
| bias_startup | at most 1 us | 0.5741 | 0.645 | 0.5188 | 0.645 at ss_cold | schematic | met |
| model_agreement | at most 1 % |  |  |  | | | not measured |
| logic_bench | at most 0 |  |  |  | | | not measured |
| logic_reset | at most 0 |  |  |  | | | not measured |
| logic_route | at most 0 |  |  |  | | | not measured |
| logic_slack_slow | at least 0 ns |  |  |  | | | not measured |
| logic_slack_fast | at least 0 ns |  |  |  | | | not measured |

## Transfer curve

![Frequency against input at tt](plots/transfer_tt.png)

The curve comes from a `signoff sim` run of the linearity bench at tt, one comparator change before the whole run, with eight inputs from 0.05 to 0.9 V. The lower panel gives the residual against the best-fit line in percent of the fitted full scale.

## Operation

After en rises the bias settles in 0.57 us at tt (bias_startup), the converter follows, and the ramp leaves its 0.45 V preset. The startup bench at tt, one comparator change before the whole run, gave the first valid edge 1.27 us after enable at 0.05 V and 0.44 us at 0.5 V. The frequency is f = V_d / (4 R_S C dV) less the loop delay, which the window compensation narrows the window for. The trim code changes C from 2.96 pF (code 0) through 4.83 pF (code 16) to 6.58 pF (code 31) at tt, which spans +63% and -27% of gain.
