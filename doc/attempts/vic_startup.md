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

Attempt 5 is the committed circuit. It misses the 1 us limit everywhere except ff_hot at 0.9 V.

## What we learned

- The precharge removes the slow common-mode rise from ground, but each Miller capacitor then starts at 0 V, while its final voltage runs from about -0.2 V to +0.3 V over the input range (gp - va, gno - vb, ga1 - x1, ga2 - x2). With no bias current while en is low, no node can be set nearer than that. Each transistor and its Miller capacitor act as a follower, so the node lands wrong by that error and the OTA has to slew the rest.
- The main OTA slews with 2 I_fold - I_tail only, because the tail is just above the folding current. At ss_cold this is about 50 nA, and x1 creeps up at 0.04 V/us (run v1 ss_cold, 0.5 V). The old boost cannot help there, as it clamps out at fb + |V_T|, about 1 V at ss_cold.
- An unbounded boost made the main loop a relaxation oscillator at tt (attempt 2). A boost bounded to a copy of ib settles without ringing and passes the stability bench.
- The rest is linear settling of the main loop. It crosses at 0.27 to 0.97 MHz (stability bench), a time constant of 0.16 to 0.6 us. From a 10% error, 1% takes 2.3 time constants, 1.4 us at ss_cold 0.05 V, where 1% is 0.5 mV. The 0.5 us aim therefore needs both a precharge within a few percent and a main loop near 1.5 MHz, which needs faster attenuator loops too.
- Holding gp on va while en is low (attempt 4) lets the larger T1 and T3 gate charge disturb va at the edge and made things worse.
