# Comparator loop delay

The specification's loop-delay aim is 0.7 ns at tt and 1.2 ns at ss_cold, from the ramp crossing a tap to the cascode gate (g3c at VH, g4c at VL) at mid-level, on 3.6 and on 0.2 mV/ns. The first circuit took 2.1 ns and 4.3 ns from crossing to the ramp turning. This note records what we tried for the new cell and what each gave. The aim is still missed.

## How we read the figures

A loop delay t0 lets the ramp overshoot by s t0, and a trip that sits v0 beyond the tap adds v0 at every slope. Both slopes of the comp bench give both parts. Only t0 is a delay that the window compensation can cancel, since its copy current follows the slope. v0 is a fixed widening of the window, so it moves the gain, which the calibration takes out. At 0.2 mV/ns every 0.1 mV of v0 reads as 0.5 ns, so the slow-slope figure is mostly v0.

## Attempts

The sizing runs used the cell alone with an ideal ib (4.1 uA at tt as the bias block gives there, 3.36 uA in the first ones), an ideal tap at 0.475 V and two ramps, 3.6 mV/ns crossing at 60 ns and 0.2 mV/ns crossing at 160 ns. Delay is to out of comp at mid-swing. They were run by hand from build/, not by a bench of the project, and are kept here as sizing history only.

| # | Cell | tt fast | tt slow | ss_cold fast | What limited it |
|---|---|---|---|---|---|
| 1 | pair 40u/0.3u on rppd, decision pair into diode and cross-coupled NMOS (1.2:1), NMOS copies into a PMOS mirror, three inverters | 4.55 ns | 12.7 ns | 5.42 ns | d lags 0.8 ns, the decision nodes swing 0.5 V on 4 uA a side and the copy stage slews |
| 2 | as 1 with a 40 uA tail, pair 24u/0.4u, 12 kOhm, cross-coupled ratio swept 0.7 to 2 | 2.29 ns (0.7) to 5.07 ns (1.5) | 2.46 to 31.3 ns | 2.87 ns (0.7) | below 1 the latch has no regeneration, above 1 its hysteresis adds v0 and it starts each flip from a node at 0 V |
| 3 | preamplifier, PMOS pair on an NMOS mirror, inverter | 0.93 ns | -18.3 ns | 2.67 ns | the mirror output rests 0.1 V from the inverter trip, a 3.7 mV early trip that hides t0 (2.5 ns) |
| 4 | preamplifier, two rhigh-loaded PMOS stages, converter, inverter | 1.34 ns | -0.19 ns | 1.84 ns | t0 1.43 ns, but the converter high level (its source node) against the inverter trip gives v0 = -3.2 mV at ff_hot |
| 5 | as 4 with a CML latch (cross-coupled PMOS on the second load) | 2.19 to 3.22 ns | 3.3 to 16.9 ns | | the latch nodes saturate before the crossing and its hysteresis adds v0 |
| 6 | preamplifier lifted on a diode, self-biased CMOS (Bazes) stage | 3.75 ns | 21.1 ns | 12.9 ns | the stage inputs sit where neither half has gain at ss_cold |
| 7 | as 4 with a balanced stage after the converter | 1.76 ns | 3.09 ns | 1.80 ns (ib 2.64 uA) | t0 1.68 ns at tt, v0 0.2 to 0.3 mV at every corner |
| 8 | as 7 with twice the converter and balanced-stage current (+8 uA), the cell now in circuit/comp.spice | 1.65 ns | 2.77 ns | | 0.1 ns for 15% more current; kept because the channel ran through at tt with it |

Positive feedback around the converter or the balanced stage (a PMOS from h to g2, an NMOS from hb to h) moved nothing (1.79 and 1.77 ns against 1.76 ns), since the time goes before g2 reaches its balance.

## The cell in the channel

`signoff sim signoff/makvic.toml comp --corner C --samples 0` for each corner, with the bias block, the string, the latch and the cascode loads, on the committed cell (with the gate load on g2 that the channel needs, see the note on the timestep stops):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| loop delay at VH, 3.6 mV/ns (ns) | 2.24 | 2.87 | 1.86 |
| loop delay at VL, 3.6 mV/ns (ns) | 2.14 | 2.79 | 1.75 |
| loop delay at VH, 0.2 mV/ns (ns) | 3.53 | 4.50 | 2.82 |
| loop delay at VL, 0.2 mV/ns (ns) | 3.78 | 4.67 | 3.11 |
| t0 at VH, VL (ns) | 2.16, 2.04 | 2.77, 2.68 | 1.80, 1.67 |
| v0 at VH, VL (mV) | 0.27, 0.35 | 0.34, 0.40 | 0.20, 0.29 |
| aim (ns) | 0.7 | 1.2 | |

## Why it stops here

Each linear stage lags the ramp by its gain times C/gm. At about 70 uA for the cell the preamplifier (gain 4 on 25 fF) takes 0.3 ns, each small stage 0.25 ns, and the converter with the balanced stage about 0.9 ns, since they must carry the output from rest to the logic trip on a few uA. The latch path adds 0.33 ns at tt and 0.51 ns at ss_cold after upsizing its gates (0.41 and 0.64 ns before), and the gate load on g2 that keeps ngspice running costs another 0.2 ns. Reaching 0.7 ns would need about four times the current in every stage, or a regenerative stage resting at its trip point when the ramp arrives, which a continuous-time cell woken at the far threshold does not have. What the cell does give is a delay that follows the corners as the compensation does. With N set for the mean t0 at tt, 2.1 ns (N = 0.12 R_T C / t0, about 29 with R_T = 100 kOhm and C = 5 pF), the compensated delay t_c grows 21% at ss_cold and shrinks 19% at ff_hot, to about 2.5 and 1.7 ns. Against t0 of 2.73 and 1.74 ns (mean of VH and VL) that leaves 0.2 ns and 0.05 ns, inside the 0.45 ns of residual that the linearity budget allows. v0 stays under 0.4 mV at every corner, 0.2% of the window, and the calibration takes it out.
