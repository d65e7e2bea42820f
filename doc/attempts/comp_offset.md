# Comparator offset

The aim is an input-referred offset of 2 mV or less, one sigma. The comp bench prints offset_mv as the ramp voltage when comp_hi switches on the 0.2 mV/ns ramp, less the VH tap, and offset_lo_mv the same for comp_lo at VL. Our own row comp_offset takes the sigma of offset_mv over 20 fixed-seed samples at tt.

## Measured

`signoff sim signoff/makvic.toml comp --corner tt --samples 20 -j 2` on the cell of this branch. Sample 7 gave no value, since its operating point failed ('timestep too small' at the initial time point, node en). The other 19:

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| offset_mv (VH) | 0.06 mV | 2.59 mV | -3.84 mV | 7.01 mV |
| offset_lo_mv (VL) | -0.18 mV | 2.09 mV | -3.88 mV | 2.14 mV |
| window_error_mv | 0.24 mV | 3.49 mV | -5.25 mV | 9.70 mV |
| wake_ns | 11.0 ns | 0.46 ns | 10.2 ns | 12.2 ns |
| i_comp_hi_ua | 71.5 uA | 4.1 uA | 65.6 uA | 80.1 uA |

The window of 0.2 V thus spreads by 1.7% one sigma, against about 7% for the first circuit. The VH figure misses the aim by 0.6 mV. The two slices of the bench hold separate comparators with their own draws, so under mismatch the loop delays carry each cell's offset divided by its slope, and the split into t0 and v0 means nothing there.

## Where it comes from

From the kit's mismatch cards (3.9 mV um for the NMOS and 2.2 mV um for the PMOS threshold, each device), divided by the gain in front of each stage:

| Stage | Devices | Input-referred sigma |
|---|---|---|
| preamplifier pair | 16u/0.4u PMOS | 1.2 mV |
| second stage pair | 2u/0.13u PMOS, after a gain of 4 | 1.5 mV |
| third stage pair | 1u/0.13u PMOS, after about 10 | 0.9 mV |
| converter and its mirror | 1u/0.13u PMOS, 1u/0.2u NMOS, after about 25 | 0.6 mV |
| sum | | 2.2 mV |

## Attempts

| Attempt | Change | offset_mv sigma, 20 samples at tt | Nominal offset_mv at tt | comp_loop_residual (tt, ss_cold, ff_hot) | comp_wake (tt, ss_cold, ff_hot) |
|---|---|---|---|---|---|
| before, whole run of `.ci/run` on 4adcd36 | | 2.011 mV | | 0.074, 0.350, 0.105 ns | 5.60, 7.50, 4.83 ns |
| 1 | second stage pair 4u/0.25u, redrawn | 2.031 mV | 0.96 mV | 0.272, 0.658, 0.180 ns | 5.50, 7.51, 4.83 ns |
| 2 | second stage pair 3u/0.18u, redrawn, window copies 1:21 | 1.803 mV | 0.94 mV | 0.108, 0.335, 0.153 ns | 5.57, 7.50, 4.83 ns |

Attempt 1 was drawn (`make layout`, then `signoff run signoff/comp.toml` gave SIGNOFF PASS) and run with the comparator extracted, by `signoff sim signoff/makvic.toml comp --corner tt --samples 20 -j 3 --out /work/runs/comp_A1_mm` and the same at ss_cold and ff_hot (run comp_A1_corners, stopped once those two corners had their figures). It did not lower the sigma at all. The larger pair slows the second stage, which moved the nominal offset at 0.2 mV/ns to 0.96 mV and left 0.66 ns of residual at ss_cold, against 0.45 ns at most. Two of the 20 samples (6 and 12) gave a loop residual near 30 ns, a missed trip in one slice. We reverted the change.

We then measured the shares, one group of the comparator's devices at a time. Each run is a copy of a run deck of the comp bench at tt from the whole run of `.ci/run` on 87316d0, with the kit's mismatch models, seeds 1 to 10, and `mm_ok=0` on every device outside the group (/work/runs/comp_shares, decks typed out by make_decks.py there, run by hand with ngspice). With every device free the copies give the same offset_mv as the samples of that run.

| Group | Sigma of offset_mv, seeds 1 to 10 |
|---|---|
| second stage, pair and rhigh loads | 1.34 mV |
| second stage, pair alone | 1.27 mV |
| second stage pair at 4u/0.25u, netlist resized | 0.66 mV |
| preamplifier pair | 0.67 mV |
| third stage | 0.60 mV |
| converter and its mirror | 0.44 mV |
| preamplifier rppd loads | 0.43 mV |
| balanced stage | 0.05 mV |
| tails, switches and logic | 0.01 mV |
| every device outside the comparator | 0.02 mV |

So the second stage pair is the largest share after all, as the first table said. Resizing the pair in the extracted netlist of 87316d0, with the draws kept, gave these sigmas over the 20 seeds of the row (runs v4x13, v4x25 and v3x18 in the same folder).

| Second stage pair | Sigma of offset_mv | comp_loop_residual (tt, ss_cold, ff_hot) |
|---|---|---|
| 2u/0.13u, whole run of 87316d0 | 2.011 mV | 0.074, 0.350, 0.105 ns |
| 4u/0.13u | 1.70 mV | 0.082, 0.414, 0.087 ns |
| 3u/0.18u | 1.63 mV | 0.125, 0.469, 0.070 ns |
| 4u/0.25u | 1.47 mV | 0.236, 0.605, 0.158 ns |

The 4u/0.25u pair of attempt 1 gives 1.47 mV here. Attempt 1 redrew the cell, which reorders the extracted devices and so gives every sample new draws, and its 20 samples came out at 2.03 mV. The residual at ss_cold grows with the pair's gate area, since the pair loads the preamplifier's 16 kOhm outputs.

Attempt 2 draws the pair at 3u/0.18u and sets the window copies from 1:22 to 1:21 (xwl 2.29 um, xwh 0.76 um, and the copy ratio in the comp bench), so that the compensation follows the slower comparator. `make layout` and `signoff run signoff/comp.toml` gave SIGNOFF PASS, and `signoff sim signoff/makvic.toml comp --corner tt,ss_cold,ff_hot -j 8 --out /work/runs/comp_A2` gave the row above. That run drew 20 samples at every corner: the sigma is 1.80 mV at ss_cold and 1.93 mV at ff_hot, and at ff_hot two samples (1 and 8) lost the second trip of the fast slice, so their fast figures are missing. Under mismatch two samples at tt give a loop residual near 30 ns, as one did in the whole run of 87316d0. The fast ramp passes VH by only 10 mV, and those slices trip late or not at all. The row takes its residual from the three corners without mismatch, so this does not enter it. We keep attempt 2.

