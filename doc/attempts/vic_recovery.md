# Converter recovery from x1 at vdd

The aim is the upper converter back within 1% of 0.9 V within 2 us after a start with x1 forced to vdd (row vic_recovery). The whole run of `.ci/run` on 4adcd36 gives 3.18 us at tt, 6.99 us at ss_cold and 1.73 us at ff_hot. The first part below is analysis, the second the attempts.

## What the bench starts from

We probed a copy of the tt run deck of that run (`SPICE_USERINIT_DIR=build/signoff/makvic/spice ngspice -b`, with va, vb, x1, gp and ga1 measured at fixed times). The operating point that ngspice finds with x1 held at vdd has va and vb near 0 V, so the bench starts the whole common mode from ground, not only the upper loop from a wrong state.

| Time (us) | x1 (V) | gp (V) | va (V) | vb (V) | 2 (va - vb) (V) |
|---|---|---|---|---|---|
| 0.05 | 0.900 | 1.153 | -0.017 | -0.012 | -0.010 |
| 0.7 | 0.017 | 0.877 | 0.160 | 0.147 | 0.026 |
| 1.5 | 0.839 | 0.912 | 0.746 | 0.736 | 0.021 |
| 2.0 | 0.956 | 0.819 | 0.887 | 0.697 | 0.381 |
| 2.5 | 1.068 | 0.790 | 0.914 | 0.575 | 0.677 |
| 3.0 | 1.063 | 0.778 | 0.859 | 0.440 | 0.837 |
| 6.0 | 1.050 | 0.773 | 0.825 | 0.376 | 0.898 |

- x1 leaves vdd at once, falls to 0.02 V by 0.7 us while the common mode is low, and reaches its final 1.05 V by 2.5 us. The state of the first circuit (C1) is not kept.
- Both sides then rise together to about 0.74 V, since the lower side follows the common mode up. From 1.5 us vb falls back to its 0.376 V at about 0.2 V/us, and va overshoots by 90 mV. That slew of vb down, and not the upper loop, sets the 3.18 us.
- The same slow lower loop sets the start-up settling of doc/attempts/vic_startup.md, where a stronger slew boost on ota_p turned the common mode into a relaxation oscillation.

An attempt would aim at the lower side's downward slew from a high common mode.

## Attempts

| Attempt | vic_recovery (tt, ss_cold, ff_hot) | vic_startup_settle (tt, ss_cold, ff_hot) | Runs |
|---|---|---|---|
| before, whole run of `.ci/run` on 4adcd36 | 3.18, 6.99, 1.73 us | 2.24, 4.45, 1.34 us | |
| 1. two slew aids | 2.34, 5.54, 1.43 us | 3.03, 10.9, 1.84 us | vic_A1_rec, vic_A1_noreg |
| 2. lower aid alone | 3.03, 6.29, 1.46 us | 3.03, 5.48, 1.85 us | vic_A2_rec, vic_A2_noreg |
| 3. lower aid on 0.33 uA | 2.98, 6.05, 1.25 us | 2.46, 4.29, 1.66 us | vic_A3_rec, vic_A3_noreg |

Attempt 1 added two slew aids to vic. The upper aid compares x1 with vinp on a 1:3 NMOS pair with a 1 uA tail copied from the vcn replica, and pulls gp down with the narrow side's excess while x1 lies below vinp. The lower aid is its mirror image on a PMOS pair from an ib_p2 copy, and pulls gno up while x2 lies above vinn. Each stays off within about 40 mV of balance and gives at most 1 uA. Runs by `signoff sim signoff/makvic.toml vic_recovery --corner tt,ss_cold,ff_hot -j 3 --out /work/runs/vic_A1_rec`, and vic_startup and stability the same way into /work/runs/vic_A1_noreg.

- Recovery came 0.3 to 1.5 us sooner but still misses at tt and ss_cold. A probe of the ss_cold deck shows vb settled by 3 us. What remains is va, which overshoots to 0.875 V at 2.5 us and creeps back to 0.825 V by 5 us, so the upper attenuator loop now sets the time.
- The aids made start-up from enable slower, 10.9 us at ss_cold and 0.9 V against 4.45 us. The four phase margins held (lowest 52.5 degrees at ff_hot). We reverted the change.

Attempt 2 keeps only the lower aid of attempt 1, on 1 uA. Runs by `signoff sim signoff/makvic.toml vic_recovery --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out /work/runs/vic_A2_rec` and `signoff sim signoff/makvic.toml vic_startup stability --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out /work/runs/vic_A2_noreg`. The committed circuit run the same way (vic_A2_base_rec, vic_A2_base_noreg) gave the figures of the first row again.

- Probes of copies of the tt and ss_cold decks are in /work/runs/vic_A2_probe. vb is down by 2 us at tt (0.34 V against 0.70 V before), but recovery gains only 0.16 us at tt and 0.7 us at ss_cold, as the upper loop then sets the time. At ss_cold the common mode is still at ground 1 us after the start and va reaches only 0.38 V at 2 us in every run, with or without the aid, while OTA1 slews gp.
- Start-up from enable is slower, 3.03 us at tt and 0.9 V against 1.26 us in vic_A2_base_noreg. x2 starts on vinp, 0.9 V above vinn, and lags vb through the lower attenuator loop, so the aid keeps pulling gno up after vb has passed its final 0.376 V. vb falls to 0.07 V 0.5 us after en, and OTA2 then slews gno back for about 2 us. The phase margins did not move, and vic_startup_order is worse at all three corners (-53.5, 55.0 and -52.7 ns against -48.0, 89.8 and -52.5 ns). We reverted the change.

Attempt 3 is attempt 2 with the aid's tail on one finger of the ota_p bias diode, 0.33 uA instead of 1 uA, to shrink that overshoot. Runs the same way into /work/runs/vic_A3_rec and /work/runs/vic_A3_noreg.

- Recovery is faster than with 1 uA at every corner, and 0.5 us faster than before at ff_hot, but tt and ss_cold still miss. A probe at ss_cold (/work/runs/vic_A2_probe/a3_rec_ss) has va only at 0.79 V 5 us after the start, so the upper loop still sets the time.
- Start-up settles sooner at ss_cold (4.29 against 4.45 us) and later at tt and ff_hot. At tt and 0.9 V vb still falls to 0.19 V after en. The phase margins did not move, and vic_startup_order is worse at all three corners (-50.7, 79.2 and -53.4 ns). We reverted the change.

A change on the lower side alone cannot meet the row at ss_cold, since the first 2 us there go to the common mode rising from ground while OTA1 slews gp. An aid that sees x2 also overshoots at start-up from enable, where x2 starts far from vinn.
