# Converter start-up limited by the Miller slew (open)

The converter with the new OTAs settles slowly from enable. vic_startup (bias from en, 1% of the final 2 (va - vb)) gives:

| Input | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.05 V | 5.86 us | 8.23 us | 1.73 us |
| 0.5 V | 3.88 us | 12.8 us | 1.35 us |
| 0.9 V | 7.25 us | not settled at 15 us (689 mV) | 2.33 us |

ff_hot figures are from a 3 us record, tt and ss_cold from a 15 us record. The budget is 0.5 us.

- Cause: va, vb, x1 and x2 all start near ground. Their common mode rises only as fast as OTA1 can move the charge on C_M1, about I_tail / C_M1 = 0.33 uA / 1.55 pF, or 0.2 V/us at tt. While gp falls to turn T1 on, C_M1 also pulls va down, which holds the attenuator OTA, an NMOS pair, below its input range.
- The main loops must stay near 1 MHz for 45 degrees on the attenuator loops, and in weak inversion the slew per loop bandwidth is fixed by I/gm. Lower gm/ID would cost offset, since the folding and mirror mismatch is referred through gm.
- Attempt 1: plain folded cascodes. tt 0.5 V ended at -14 mV after 3 us, ss_cold near 8 mV (vic_startup, 3 us record).
- Attempt 2: a slew boost in each OTA that pulls the output toward the gate level as soon as the folding node on the inn side collapses, with the tail at 0.4 of ib. It brings gp to about 0.9 V at tt within 0.5 us, and tt 0.5 V now settles in 3.88 us. ss_cold is unchanged.
- Still open. A precharge of the Miller caps with en, or the common mode of va and vb held near the input common mode while en is low, would remove the charge to slew, but both touch the en-low current and the start order of T1 and T2.
