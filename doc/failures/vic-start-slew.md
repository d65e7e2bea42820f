# Converter start-up limited by the Miller slew (partly fixed)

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
- Fix: while en is low, kit transmission gates hold va, vb, x1 and x2 (so the whole divider) on vinp and short each Miller capacitor, and a series gate cuts each OTA output from its nulling resistor, so the gates still sit at their off rails. Nothing then carries current, as T1C, T2C, T_A1, T_A2 and the constant sinks are off. Each ota_n also got a slew boost bounded to 0.6 ib in each direction, which turns on only when fa or fb collapses.
- Check: vic_startup (15 us record, cascoded T1 and T2 senses) gives:

| Input | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.05 V | 1.84 us | 6.71 us | 2.67 us |
| 0.5 V | 1.39 us | 2.71 us | 1.06 us |
| 0.9 V | 1.15 us | 4.09 us | 0.84 us |

- Still open. The 1 us limit is missed, and T2 starts before T1 at 0.9 V at every corner (by 57, 393 and 17 ns at tt, ss_cold and ff_hot) and at 0.05 V at ff_hot, where the T2 sense leaks above 10% of its final current before en. doc/attempts/vic_startup.md lists the attempts and why a precharge alone cannot reach 1% in 0.5 us with the main loop near 0.3 MHz.
- With en low the vic_startup deck at tt draws 44.7 nA from vdd against 44.5 nA before, and vinp now supplies 2.3 to 3.0 nA of switch leakage against pA before (0.05 and 0.9 V, a 0.19 us transient on the deck of run v5).
