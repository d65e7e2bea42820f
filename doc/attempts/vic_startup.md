# Converter start-up

The aim is 2 (va - vb) within 1% of its final value 0.5 us after en rises, 1 us at most, at tt, ss_cold and ff_hot and at 0.05, 0.5 and 0.9 V. T2 must not start before T1. Every figure below is t_settle from `signoff sim signoff/makvic.toml vic_startup --corner CORNER --samples 0 --out /work/runs/startup_NAME_CORNER` (15 us record), in us after the en edge.

| Attempt | Corner | 0.05 V | 0.5 V | 0.9 V |
|---|---|---|---|---|
| before (f85740c), run base | tt | 5.86 | 3.89 | 7.29 |
| 1. precharge to vinp, gates cut from the Miller RC, run v1 | tt | 2.82 | 1.16 | 1.94 |
| 1. same, run v1 | ss_cold | 8.60 | 6.64 | 9.27 |
| 1b. precharge to vinn, run v1b | tt | 2.78 | 1.07 | 1.64 |
| 2. unbounded two-way slew boost in ota_n, run v2 | tt | not settled | not settled | 1.14 |
| 2. same, run v2 | ss_cold | not settled | not settled | 2.87 |
| 3. boost bounded to 0.6 ib each way, run v3 | tt | 1.82 | 0.95 | 1.15 |
| 3. same, run v3 | ss_cold | 6.74 | 2.71 | 4.09 |
| 4. gp held on va with en low, window copy switched, run v4 | tt | 2.99 | 1.60 | 1.93 |
| 4b. same with precharge to vinn, run v4b | tt | 2.95 | 3.26 | 5.86 |
| 5. attempt 3 with cascoded T1 and T2 senses in the bench, run v5 | tt | 1.84 | 1.39 | 1.15 |
| 5. same, run v5 | ss_cold | 6.71 | 2.71 | 4.09 |
| 5. same, run v5 | ff_hot | 2.67 | 1.06 | 0.84 |
| 5b. attempt 5 with precharge to vinn, run v5b | tt | 2.00 | 1.05 | 1.43 |
| 6. attempt 5 with the C_MA1 and C_MA2 plates held on the ga1 and ga2 rails, run A_ca_vic_startup_tt | tt | 2.23 | 1.80 | 1.04 |
| 6. same, run A_ca_vic_startup_ss_cold | ss_cold | 3.93 | 2.66 | 4.18 |
| 6. same, run A_ca_vic_startup_ff_hot | ff_hot | 2.23 | 0.92 | 0.48 |
| 7. attempt 6 with the wider ota_n boost detectors, run d1_vic_startup_tt | tt | 2.33 | 1.80 | 1.31 |
| 7. same, run d1_vic_startup_ss_cold | ss_cold | 4.53 | 2.65 | 3.28 |
| 7. same, run d1_vic_startup_ff_hot | ff_hot | 1.80 | 0.61 | 0.51 |

Attempt 7 is the committed circuit (d229cd0). The wider detectors were made for the linearity row. Against attempt 6 the converter settles 0.9 us sooner at ss_cold and 0.9 V and 0.6 us later at ss_cold and 0.05 V. It misses the 1 us limit everywhere except ff_hot at 0.5 and 0.9 V. Attempt 6 missed it everywhere except ff_hot at 0.9 V. The figures of attempt 6 come from `signoff sim signoff/makvic.toml vic_startup --corner CORNER --samples 0 -j 1` on ea662b8 with this change (runs A_ca_vic_startup_CORNER). Against attempt 5 it settles 2.8 us sooner at ss_cold (0.05 V) and 0.4 us sooner at ff_hot, and 0.4 us later at tt. T2 still starts before T1 at 0.9 V, by 57, 393 and 200 ns (vic_startup_order).

## What we learned

- The precharge removes the slow common-mode rise from ground, but each Miller capacitor then starts at 0 V, while its final voltage runs from about -0.2 V to +0.3 V over the input range (gp - va, gno - vb, ga1 - x1, ga2 - x2). With no bias current while en is low, no node can be set nearer than that. Each transistor and its Miller capacitor act as a follower, so the node lands wrong by that error and the OTA has to slew the rest.
- The main OTA slews with 2 I_fold - I_tail only, because the tail is just above the folding current. At ss_cold this is about 50 nA, and x1 creeps up at 0.04 V/us (run v1 ss_cold, 0.5 V). The old boost cannot help there, as it clamps out at fb + |V_T|, about 1 V at ss_cold.
- An unbounded boost made the main loop a relaxation oscillator at tt (attempt 2). A boost bounded to a copy of ib settles without ringing and passes the stability bench.
- The rest is linear settling of the main loop. It crosses at 0.27 to 0.97 MHz (stability bench), a time constant of 0.16 to 0.6 us. From a 10% error, 1% takes 2.3 time constants, 1.4 us at ss_cold 0.05 V, where 1% is 0.5 mV. The 0.5 us aim therefore needs both a precharge within a few percent and a main loop near 1.5 MHz, which needs faster attenuator loops too.
- Holding gp on va while en is low (attempt 4) lets the larger T1 and T3 gate charge disturb va at the edge and made things worse.
- With shorted attenuator Miller capacitors the gate kick at en drives x1, and with it the whole common mode, 0.2 to 0.4 V up before any OTA is biased. At ss_cold the ota_p pairs lose their tail between 0.65 and 0.8 V at the inputs, so the lower loops stop acting and the common mode wanders for 6 us. Holding the plates on the gate rails (attempt 6) removes that kick.
- Every Miller capacitor ends between -0.41 and +0.53 V over the corners and inputs (operating points of the stability bench), so no precharge level from vdd, vss, vinp or vinn lands within 0.2 V of all of them.
- A stronger slew boost does not help. A bounded boost of 0.6 ib added to ota_p, the same with ota_n's boost raised to 1.5 ib, or both main OTAs on 2 uA, all turned the common mode of the two main loops into a relaxation oscillation at tt (0.05 V). The common mode has no resistive load, and T1 and T2 at 1 uA turn fully off for 0.1 V of gate, so each loop winds up while its transistor is off.
- Halving the four Miller capacitors lifts the main loops to 0.5 to 2.3 MHz but leaves the attenuator loops with as little as 23 degrees, and the attenuator OTAs on 9 uA with a third of R_ZA leave them with as little as 5 degrees. The attenuator loops carry a pole near 10 MHz from the aux1 input pair on the 50 kOhm divider tap, which caps them near 3 MHz and the main loops near 1 MHz.

The findings in the bullets above without a run folder come from hand runs of the vic_startup, stability and startup decks on copies of the cells, with extra probes (runs A_probe). They are analysis, not attempts at the row.

## Locked start-up row

The specification's limit is the first valid output edge 2 us after enable, worst of 0.05, 0.5 and 0.9 V (startup bench, every half-period after the edge within 2% of the settled ones). At 0.05 V the half-period is 1.0 to 1.28 us, so the second or third edge after enable must already be valid, and the converter current must be within about 2% from 1.1 us (tt) to 1.6 us (ss_cold).

| Attempt | tt | ss_cold | ff_hot | Runs |
|---|---|---|---|---|
| before (ea662b8) | 2.08 (2.08, 0.80, 0.95) | 7.07 (7.07, 2.17, 2.27) | 1.95 (1.95, 0.63, 0.58) | m_startup_CORNER |
| 1. attenuator Miller plates on their gate rails (vic attempt 6) | 1.65 (1.65, 1.43, 1.03) | 2.63 (2.63, 2.61, 1.87) | 1.97 (1.97, 0.84, 0.50) | A_ca_startup_CORNER |
| 1b. attempt 1 with vcp and vcps held on vss and vcn and vcns on vdd while en is low | 2.63 (2.63, 1.98, 1.81) | no figure, 0.05 V not settled at the end of the record | not run | A_probe/su_cav1_CORNER |
| 2. attempt 1 with the upper line regulator on a 3 uA tail and a 15 uA standing load | 2.60 (2.60, 1.15, 1.24) | 2.36 (2.36, 1.72, 1.39) | 1.52 (1.52, 0.58, 0.78) | A_probe/su_fl5_CORNER |
| 3. attempt 1 with the upper line regulator on a 2 uA tail and a 10 uA standing load | 1.91 (1.91, 1.07, 0.88) | 2.36 (2.36, 1.65, 1.65) | 2.17 (2.17, 0.71, 0.45) | A_probe/su_fl7_CORNER |

Figures are t_valid_us in us with the three inputs in brackets. The runs before were made on ea662b8 by `signoff sim`. Attempt 1 is committed and its figures come from `signoff sim signoff/makvic.toml startup --corner CORNER --samples 0 -j 1`. Attempts 1b, 2 and 3 are not built, and their figures come from the same deck and post script run by hand on a copy of the cells (the hand run of attempt 1 at ss_cold gave the same 2.6349 us as signoff sim).

- Attempt 1 meets the limit at tt and ff_hot. At ss_cold the ramp leaves the 0.45 V preset only 0.79 us after enable, because vcps reaches the T3C level about 0.7 us after en, and the first half-period at 0.05 V is 1.85 us long against 1.24 us, so the second edge comes at 2.63 us.
- A faster upper line (attempts 2 and 3) brings the first edge to 0.24 us at ss_cold (attempt 2), but vcps undershoots to 0.05 to 0.27 V, the lower line overshoots by up to 0.13 V and then settles with a time constant near 0.6 us, and in attempt 2 the converter current overshoots by up to 50% from 1.3 to 2.3 us. The edge at 1.34 us then starts a half-period 18% short. The tt and ff_hot figures move by up to 0.9 us either way, so the result rests on where the edges fall, not on a margin.
- With both regulators on three times their tail current the lower line reached vdd at ss_cold and stayed there: with vcns near vdd the line follower's current source runs out of room, the pair then reads the line as low, and xrno stays on. The committed regulators keep their currents, and the lower line rises from vss with an overshoot of 2 mV at ss_cold.
- The remaining settling at 0.05 V is linear. After 50 fC into each of va and vb on the settled converter of attempt 5 at ss_cold, every node returns with a time constant near 0.5 us and without ringing, so a start that is clean at 0.5 us still leaves about 5% at 1.6 us.

We stop on this row after these attempts. ss_cold needs a main loop near 1 MHz at 0.05 V, which the attenuator loops cannot carry with their 10 MHz pole, and cascode lines that reach their level within about 0.3 us of en without the undershoot of attempts 2 and 3.
