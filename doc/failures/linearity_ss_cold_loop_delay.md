# Linearity at ss_cold loses the top of the range

The linearity bench at ss_cold gives 2.07% of full scale against the 1% limit (signoff sim on 31e0ed6 with chgtol=1e-16, /work/runs/c_linearity_ss_cold). At tt the same bench gives 0.37%. The error is a compression at the top. The frequency per volt is 8.08 to 8.24 MHz/V from 0.05 to 0.65 V, then 8.08 at 0.8 V and 7.87 at 0.9 V.

## What the channel shows at ss_cold
A probe run of the channel at 0.65 and 0.9 V (ss_cold, 4 us each) gives these means after 2 us:

| Node | 0.65 V | 0.9 V |
|---|---|---|
| window VH - VL | 0.186 V | 0.181 V |
| ramp swing | 0.204 V | 0.204 V |
| T3 drain n3, mean (min to max) | 0.952 V (0.872 to 1.026) | 0.961 V (0.881 to 1.035) |
| T4 drain n4, mean (min to max) | 0.100 V (0.041 to 0.154) | 0.091 V (0.033 to 0.143) |

- The ramp overshoots each threshold by about 11.5 mV at 0.9 V. At 3.0 mV/ns that is 3.8 ns from the crossing to the ramp turning, against a loop delay t0 of 2.7 to 2.9 ns that the comp bench reads to the cascode gate at mid-level. The rest is the cascode switching itself.
- The window compensation cancels t_c = 0.12 R_T C / N, 2.49 ns at ss_cold by the comp bench (t_comp_ns, signoff sim on ea662b8), so some 1.3 ns a threshold is left. By f = f0 / (1 + 4 t_d f0) that is 3.5% at 7 MHz, most of the compression.
- n3 and n4 jump by about 80 mV at each switch, and T3 and T4 fall briefly into triode (45 and 33 mV across them). The integrator mirror bench holds the ramp still and cannot see this.

## Cause
The delay from the threshold to the current reversing grows more from tt to ss_cold than R_T C does, because the latch drivers and the large ramp and dump cascodes (48u/0.5u and 16u/0.5u) slow down at ss_cold. The comp bench's loop delay stops at the cascode gate, so the loop residual row (0.30 ns at ss_cold) misses the rest.

## Fix
Not made yet. Candidates are drivers that move the cascode gates faster at ss_cold, smaller cascodes, and a loop delay read at the current reversal so that N is set from the whole delay. A lower N alone trades the ss_cold compression for an expansion at tt and ff_hot.
