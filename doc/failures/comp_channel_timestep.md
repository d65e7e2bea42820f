# ngspice stops inside a trip of the new comparator

The new cell ran the comp bench at all three corners without a stop, but the channel bench still stopped with 'timestep too small' (step 1.25e-21 s) inside comparator trips. The channel bench figures below are f_mhz from `signoff sim signoff/makvic.toml channel --corner C --samples 0`.

| Cell | tt | ss_cold | ff_hot |
|---|---|---|---|
| converter 2:1, mirror 0.5 um | stop at 2.659 us (comp_lo trip) | 3.768 MHz | stop at 126 ns (comp_hi trip) |
| converter 4:1, mirror 1 um | 5.036 MHz (hand copy of the deck) | stop at 2.351 us (comp_lo trip) | 6.205 MHz |
| as above, 1u/0.5u NMOS gate on g2 | 5.011 MHz | 3.756 MHz | 6.173 MHz |

- At every stop a wave dump (nodes saved each ns up to the stop) shows the same picture: the converter output g2 of the powered comparator rising by 0.1 to 0.2 V in the last nanosecond while h, still at vdd, is kicked 1 to 2 mV above it. The latch, the cascode gates and the integrator nodes are all quiet. ngspice names a different node each time (vref, en).
- Cause: not proven. g2 is the one high-gain node of the cell and carried only about 2 fF, so its edge was the fastest in the channel. The first circuit stopped on its near-mid-rail chain; this cell has no such chain, and the stop moved to g2.
- Tried in the cell: a 1u/0.5u NMOS gate (about 4 fF) on g2 (circuit/comp.spice, CONVERTER). It costs about 0.2 ns of loop delay at tt in the comp bench (2.24 ns against 2.02 ns at VH on 3.6 mV/ns). With it the channel bench runs at all three corners.
- Still open. The whole linearity deck at tt (`signoff sim signoff/makvic.toml linearity --corner tt --samples 0`) stopped in three of its eight inputs, 0.2 V at 2.380 us, 0.35 V at 2.658 us and 0.9 V at 2.820 us. We did not dump those three. The five that finished gave 0.5362, 1.0341, 5.0105, 6.4695 and 7.9061 MHz at 0.05, 0.1, 0.5, 0.65 and 0.8 V, 0.39% of full scale from their own best-fit line.
- The vcm deck at tt, which stopped with the first circuit, ran through: change_pct 0.655 (5.0293, 5.0105 and 4.9964 MHz at 0.45, 0.6 and 0.75 V). The startup deck ran through at all three corners.
- A copy of the linearity deck with maxord=1 added to its options (gear of order 1, as the kit notes describe), split in two decks of four inputs run by hand, ran through all eight inputs: 0.5362, 1.0341, 2.0366, 3.5322, 5.0109, 6.4701, 7.9080 and 8.8545 MHz from 0.05 to 0.9 V, slope 9.80 MHz/V, 0.46% of full scale from the best-fit line (duty 49.4 to 50.4%). The 0.5 V figure agrees with the gear-2 run within 0.01%. The project's options are not ours to change, so this is a diagnostic only.
- As in the note on the first circuit, a small change of capacitance also changes the step sequence, so a run that passes does not prove the cause. We keep the gate load because it removes the fastest edge, not because one run passed. The whole run is the real test.
