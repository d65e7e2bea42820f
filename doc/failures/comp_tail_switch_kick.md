# Tail switch at the source kicked the bias node

We first switched the comparator with a PMOS between vdd and the tail source.

- At wake-up the tail source jumped by about 0.4 V and coupled through the gate-source capacitance of the 60 um tail into ib. ib rose and the tail stayed nearly off for tens of ns, because only the 4 uA of the bias block pulls ib back.
- Without tail current the replica inverter pulled e up to its trip point, out glitched low and the latch flipped into the wrong state on the first wake-up.
- Fix: the switch sits at the tail drain, where the tail source and gate never move. The tail now settles within 5% in about 6 ns at tt.
