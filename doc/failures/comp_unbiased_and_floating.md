# Unbiased comparator and floating nodes

In the whole channel at tt, comp_hi asserted when pwr_hi rose before the bias block ran, and the transient stopped on 'timestep too small' at pwrbd.

- Cause: ready was a fixed delay of pwr, so the cell let e go without tail current and the replica pulled e to its trip point. The delay stage drove pwrbd slowly through a 1.5 um PMOS, and the supply switch vsw, the tail drain and the NAND stack floated between off devices while the cell was off.
- Fix: ready rises only when a 3 um copy of the ib diode, with its source on pwr, charges rd past a 1 uA keeper, so it follows ib as well as pwr. Until then e is preset high (inactive) and the gain stages are cut at their NMOS sources, so nothing fights the preset. The output is two inverters with no stacks. An always-on 0.2 uA keeper keeps the pair, loads and copies conducting, and a small PMOS ties the tail drain to vdd while off.
- bench comp ran at tt, ss_cold and ff_hot without 'timestep too small'.
- build/sizing/comp_work/wake.py covers both cells 10 mV on the inactive side, with pwr toggling every 200 ns, ib dead for 300 ns and then ramping to 4 uA over 1 us. The lowest out was vdd less 0.2 mV at tt, ss_cold and ff_hot, with no timestep failure. This check is not yet part of bench/comp.sp.
