# Converter start order

The aim is that T2 starts no earlier than T1 after en, at 0.05, 0.5 and 0.9 V and at tt, ss_cold and ff_hot (row vic_startup_order, at least 0 ns). Each attempt below was run with `signoff sim signoff/makvic.toml vic_startup --corner CORNER --samples 0` on 6034e0e with the change applied, and rejected. Figures are T2's start minus T1's in ns, and t_settle in us, for 0.05, 0.5 and 0.9 V.

The three attempts were judged with the bench's first measure, the first sample at which a 1:8 sense passes 10% of its final current. That measure also counted leakage before en and the displacement spike at the edge (see below), so their 0.05 V columns say little. The 0.9 V column, where T2 really starts first, decides.

| Attempt | Corner | Order (ns) | t_settle (us) |
|---|---|---|---|
| before | tt | 0.09, 107, **-48** | 2.23, 1.71, 1.26 |
| 1. gn held on vss until a 1:8 copy of T1 has charged a node past an inverter's trip | tt | 0.09, 0, 6.1 | 2.46, **14.6**, 1.15 |
| 1. same | ss_cold | **-200**, **-200**, **-19** | **14.8**, **14.7**, 8.27 |
| 1. same | ff_hot | **-200**, 70, **-18** | 1.30, 0.67, 0.59 |
| 2. va and x1 precharged to vinp, vb and x2 to vinn | tt | 0.09, **-41**, **-48** | 2.21, 1.51, 1.16 |
| 2. same | ss_cold | 0.09, 293, **-395** | 4.36, 2.58, 4.55 |
| 2. same | ff_hot | **-200**, 69, **-10** | 1.89, 0.83, 0.64 |
| 3. gn held on vss until a 1 uA copy of the bias has charged 0.4 pF past an inverter's trip | tt | 0.09, 519, 283 | 3.18, 1.94, 1.71 |
| 3. same | ss_cold | 0.09, 1334, **-13** | 5.16, 4.08, **8.99** |
| 3. same | ff_hot | **-200**, 283, **-26** | 3.63, 1.38, 1.03 |

Bold marks a start of T2 before T1, or a settling time at least 1 us longer than before. The row before was run on 6034e0e at tt only. At ss_cold and ff_hot the whole run on d229cd0 gave T2 389 ns ahead at 0.9 V and 200 ns ahead at 0.05 V, with t_settle 4.53 and 1.80 us at 0.05 V.

## What we learned
- T1 and T2 are in series through R_S. At 0.9 V most of T1's current has nowhere to go until T2 conducts, so T1 cannot run far ahead of T2 at a high input.
- Attempt 1 locks up. With T2 held, T1 cannot carry enough to trip its own sense at 0.05 and 0.5 V, the converter never starts, and t_settle reaches the end of the 15 us record.
- Attempt 2 leaves the order as it was at tt and makes the head start of T2 at ss_cold no smaller, 395 ns against 389 ns. The lower loop's head start does not come from where vb and x2 start.
- Attempt 3 holds T2 for 0.28 to 1.33 us. T1 then waits for T2 at 0.9 V as well, and starts only 13 to 26 ns earlier than T2 at ss_cold and ff_hot. Settling at 0.05 V grows by about 1 us at tt and ff_hot, and at 0.9 V by 4.4 us at ss_cold.

## The measure
The first measure took the first sample over 10% of the final current. At 0.05 V the final current of the 1:8 senses is near 125 nA. At ff_hot the off-state leakage of the T2 sense already passes 10% of that before en, so T2 counted as started 200 ns before the edge. At every corner the T1 sense passed the threshold within 10 ps of en, on the displacement current of the gate step. The bench now takes the last time after en that each sense is below 10% of its rise from the off level just before en. That is the time from which the side carries current, and it ignores leakage and the edge spike.

With this measure the committed circuit, run on 6034e0e with the bench change and `--samples 0`, gives the least order over the three inputs and the worst settling time below. T2 still starts first at tt and ff_hot, each at 0.9 V.

| Corner | Order (ns) | t_settle (us) |
|---|---|---|
| tt | -48.0 | 2.24 |
| ss_cold | 89.8 | 4.45 |
| ff_hot | -52.5 | 1.34 |

We stop on this row. The series path through R_S ties the two starts together at high inputs, and holding either side back costs settling time that the start-up rows do not have.
