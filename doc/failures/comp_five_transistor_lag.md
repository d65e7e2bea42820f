# Comparator with a five-transistor first stage lagged 3 ns

The first cut of comp was a PMOS pair with an NMOS mirror load, a common-source second stage and inverters.

- bench comp at tt gave 3.1 ns from the ramp crossing to out at 3.6 mV/ns and 3.9 ns at 0.2 mV/ns.
- Cause: the mirror output node has a gain of about 25 and about 50 fF (mostly the drain of the 48 um pair), so it follows the ramp with a lag of r_o C, about 2.5 ns. Before the crossing it sits far from the trip point of the next stage.
- Fix: diode loads on the pair (gain about 1.5, pole near 2 GHz), the difference current copied into node e, and e held at the trip point of the first inverter by a diode-connected replica of it. The fast delay fell to 0.8 to 1.1 ns at tt.
