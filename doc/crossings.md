# Crossings of the ranges

The three corners of CI put slow transistors with the cold end and low supply, and fast ones with the hot end and high supply. `make crossings` runs each block's shortest bench and midcode where those pairings break: fast transistors at 1.08 V and 105 C, and the passives at the far side of the transistors (rppd and cap_cmim at bcs with ss, at wcs with ff), each at 1.2 V and at both ends of the temperature range.

The figures below come from `make crossings JOBS=3` on b77fbe4 (configuration bench/crossings/crossings.toml, runs in build/signoff/crossings). The wider boost detectors of ota_n came one commit later, so the stability and midcode figures are of the circuit before them.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 105 C | bcs |
| ss_bcs_cold | ss | 1.2 V | -40 C | bcs |
| ss_bcs_hot | ss | 1.2 V | 105 C | bcs |
| ff_wcs_cold | ff | 1.2 V | -40 C | wcs |
| ff_wcs_hot | ff | 1.2 V | 105 C | wcs |

## Results

| Row | Limit | ff_hot_low | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| sensitivity_midcode | 7.5 to 12.5 MHz/V | 12.16 | 12.18 | 11.84 | 8.81 | 8.36 |
| offset_before_trim | reported, kHz | -58.4 | -14.6 | -28.3 | -67.1 | -55.0 |
| trim_span | at least 25% | 26.43 | 26.63 | 26.63 | 26.74 | 26.63 |
| phase_margin_main_n | at least 45 deg | **37.2** | 62.6 | 58.9 | 67.3 | 64.5 |
| phase_margin_aux_n | at least 45 deg | **34.0** | 60.5 | 57.3 | 67.4 | 64.3 |
| phase_margin_main_p | at least 45 deg | 68.1 | 65.2 | 63.5 | 72.4 | 70.6 |
| phase_margin_aux_p | at least 45 deg | 49.9 | 54.2 | 52.8 | 63.0 | 62.3 |
| bias_startup | at most 1 us | 0.475 | 0.494 | 0.508 | 0.510 | 0.499 |
| integrator_mirror | at most 1% | **78.5** | **1.59** | **4.03** | **1.50** | **3.66** |
| window_settle | at most 1 us | 0.654 | 0.640 | 0.653 | 0.940 | 0.962 |
| comp_wake | at most 15 ns | 10.3 | 11.7 | 10.0 | **15.4** | 11.9 |
| comp_loop_residual | at most 0.45 ns | 0.31 | **0.61** | **0.55** | 0.42 | **0.71** |

Figures in bold miss their limit.

## What the crossings show

- The channel keeps its sensitivity inside the band at every crossing. Passives at bcs with slow transistors give the highest slope (12.18 MHz/V), close to the top of the band, and passives at wcs with fast transistors the lowest (8.36 MHz/V).
- At ff with 1.08 V and 105 C the upper loops lose margin at 0.9 V only. The aux loop crosses at 0.70 MHz there against 1.65 MHz at 0.5 V, and the main loop at 0.53 MHz. x1 sits 30 mV below the 1.08 V supply with I_d at 19.9 uA (rppd at bcs), where T_A1 can only work in triode, and we take this for the loss of attenuator gain of R3, with fast, hot transistors. We have not probed the loop at this corner. The midcode run at the same corner gives 10.88 MHz at 0.9 V, in line with its slope.
- At the same corner the integrator mirror bench finds T4 carrying only 0.24 uA of T2's 1.11 uA with the ramp at VL (0.25 uA at VH), while at 11 uA the error is 1.2%. We have not yet traced where the rest of the low current goes.
- The loop residual follows R_T C against the comparator delay. With the passives on the other side of the transistors the copies either over- or under-cancel by 0.55 to 0.71 ns.
- comp_wake is 15.4 ns at ff with wcs passives and -40 C.

None of these is mended yet. They stand on the pending list under crossings.
