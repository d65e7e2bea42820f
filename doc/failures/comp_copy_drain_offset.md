# Offset from unequal drains of the current copies

The first cut copied the two load currents into node e through NMOS copies and a PMOS mirror, all at 0.3 um, with e held at the trip point of the first inverter.

- DC sweep of the cell alone (build/sizing/comp_work/dc.py) gave -5.8 mV at tt, -0.2 mV at ss_cold and -12.8 mV at ff_hot.
- Cause: the mirror diode x sits at vdd less one V_SG while e sits at the inverter trip point. Both NMOS copies and both mirror devices then see drains that differ by x - e, 0.12 V at tt and 0.26 V at ff_hot, and near weak inversion the drain sensitivity is large. Longer copies (1 um) only halved it, to -3.9 mV at ff_hot and +3.0 mV at ss_cold.
- Fix: NMOS cascodes on both copies and a low-voltage cascode PMOS mirror. The copies of d1 and d2 now see the same drain voltage, so their error is common. The residual then came from the trip points, see comp_trip_point_mismatch.md.
