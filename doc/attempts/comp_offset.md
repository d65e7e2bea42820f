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

## Next step

The second stage is the largest share. In the sizing runs (cell alone, ideal ib of 4.1 uA, see the note on the loop delay) a 4u/0.25u second-stage pair put the delay at 3.6 mV/ns from 1.90 to 2.16 ns at tt, and 2u/0.2u in the third stage as well to 2.39 ns. By the table above they bring the sum to about 1.8 and 1.7 mV. We kept the faster cell, since the loop delay misses its aim by more. Neither change has been run for mismatch.
