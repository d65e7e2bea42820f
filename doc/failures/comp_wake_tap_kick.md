# Wake-up kicks the VH tap

With 8 pF on the VH tap (as in window_ref) behind 25 kOhm, the tap still stands 0.5 mV high at tt when the slow ramp crosses it, about 130 ns after the cell woke.

- bench comp, kick_hi_mv: 0.52 (tt), 0.42 (ss_cold), 0.60 (ff_hot). The VL tap sees under 0.04 mV, since comp_lo's pair runs at a lower source voltage when it wakes.
- At 0.2 mV/ns, 0.5 mV is 2.5 ns of delay. That is half of the remaining slope spread at VH.
- Cause: when the tail switch closes, cs rises by about 60 mV and the pair takes channel charge from its gates. The 0.2 uA keeper keeps cs from collapsing while off but does not hold it at its running level. The tap recovers only with 25 kOhm times 8 pF, 200 ns.
- Still open. Candidates are a keeper sized to hold cs within a few mV of its running level, or a half-size dummy pair on the tap that swaps charge in the opposite direction.
