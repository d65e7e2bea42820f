# Crossings of the ranges

The three corners of CI put slow transistors with the cold end and low supply, and fast ones with the hot end and high supply. `make crossings` runs each block's shortest bench and midcode where those pairings break: fast transistors at 1.08 V and 105 C, and the passives at the far side of the transistors (rppd and cap_cmim at bcs with ss, at wcs with ff), each at 1.2 V and at both ends of the temperature range.

The figures below come from `make crossings JOBS=3` on 6034e0e (configuration bench/crossings/crossings.toml, runs in build/signoff/crossings), with the four core blocks extracted. The integrator_mirror row comes from `signoff sim bench/crossings/crossings.toml integrator_mirror --corner` at the five crossings `--samples 0 -j 3` on e13d32d, whose bench servo no longer stops in a false operating point (doc/failures/mirror_bench_servo.md). The trim_span row is the gain span from the ramp capacitance by AC, which bench trim gave on 6034e0e. Bench trim now runs the channel at codes 16, 31 and 0 and has not been run at the crossings.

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
| sensitivity_midcode | 7.5 to 12.5 MHz/V | 11.96 | 11.83 | 11.49 | 8.64 | 8.23 |
| offset_before_trim | reported, kHz | -76.5 | -15.0 | -27.3 | -66.9 | -62.8 |
| trim_span, from C | at least 25% | 25.30 | 25.47 | 25.46 | 25.84 | 25.74 |
| phase_margin_main_n | at least 45 deg | **33.5** | 61.0 | 56.8 | 66.3 | 63.5 |
| phase_margin_aux_n | at least 45 deg | **30.5** | 58.9 | 55.3 | 66.1 | 60.5 |
| phase_margin_main_p | at least 45 deg | 67.7 | 65.1 | 63.3 | 72.3 | 70.8 |
| phase_margin_aux_p | at least 45 deg | 49.8 | 54.0 | 52.7 | 62.8 | 63.1 |
| bias_startup | at most 1 us | 0.526 | 0.543 | 0.556 | 0.559 | 0.559 |
| integrator_mirror | at most 1% | **3.64** | **1.59** | **4.03** | **1.50** | **3.66** |
| window_settle | at most 1 us | 0.654 | 0.640 | 0.653 | 0.940 | 0.962 |
| comp_wake | at most 15 ns | 4.50 | 5.61 | 4.56 | 6.73 | 5.39 |
| comp_loop_residual | at most 0.45 ns | 0.30 | **0.73** | **0.63** | **0.56** | **0.96** |

Figures in bold miss their limit.

## What the crossings show

- The channel keeps its sensitivity inside the band at every crossing. Passives at bcs with slow transistors give the highest slope (11.96 MHz/V at ff with 1.08 V), passives at wcs with fast transistors the lowest (8.23 MHz/V).
- At ff with 1.08 V and 105 C the upper loops lose margin at 0.9 V only, 33.5 and 30.5 degrees. x1 sits 30 mV below the 1.08 V supply with I_d near 20 uA (rppd at bcs), where T_A1 can only work in triode, and we take this for the loss of attenuator gain of R3, with fast, hot transistors. We have not probed the loop at this corner.
- The mirror error at the crossings is the one of the three corners, T4 low at 1 uA with the ramp at VL (1.5% to 4.0%). The 78.5% of the earlier run was the bench's servo stopping with T2 off.
- The loop residual follows R_T C against the comparator delay. The copies were set for the drawn comparator's delay at ss_cold (1:22) in this run. They are 1:21 since the comparator's second stage grew for the offset row, and the crossings have not been run again. With the passives on the other side of the transistors they under-cancel by 0.63 to 0.73 ns with slow transistors and bcs passives, and over-cancel by 0.56 to 0.96 ns with fast transistors and wcs passives. A copy current that tracks the comparator's own delay rather than R_T C would be needed there.
- comp_wake stays under 7 ns at every crossing since the ib diode carries 8 uA.

## Start-up at the supply and temperature corners

CI runs start-up at tt, ss_cold and ff_hot. We ran bench startup at the other ends of the supply and temperature ranges, each with the passives of its transistor corner and the core extracted, by `signoff sim --samples 0 -j 6` on db54a39 (55 min wall). That run read the six corners from a configuration outside the repository. They are now in bench/crossings/crossings.toml, and `make startup_corners JOBS=6` repeats the run.

| Corner | Process | Supply | Temperature | 0.05 V | 0.5 V | 0.9 V |
|---|---|---|---|---|---|---|
| ss_low_hot | ss | 1.08 V | 105 C | **3.14** | 1.63 | **2.53** |
| ss_high_cold | ss | 1.32 V | -40 C | **3.16** | **2.33** | **3.33** |
| ss_high_hot | ss | 1.32 V | 105 C | **2.56** | 1.27 | 1.35 |
| ff_low_cold | ff | 1.08 V | -40 C | 1.64 | 1.42 | **2.91** |
| ff_hot_low | ff | 1.08 V | 105 C | **2.46** | 0.80 | **2.33** |
| ff_high_cold | ff | 1.32 V | -40 C | 0.91 | 1.05 | 0.95 |

First valid edge after en in us, against at most 2 us. The row fails at every corner with slow transistors and at 1.08 V with fast ones, and holds only at ff with 1.32 V and -40 C. It stays on the pending list.

None of the misses is mended yet. They stand on the pending list under crossings.
