# Block interfaces

Every block is one subcircuit file in circuit/, named as the block. Supplies come last on every port list. Leaf blocks are listed as cells in the sign-off configuration. The parents vic and channel are included by the decks.

We use only the kit's devices: sg13_lv_nmos and sg13_lv_pmos, rppd, cap_cmim, and cparasitic as estimated wire load. The MOS wrappers compute junction areas and perimeters from w and ng. Matched devices are separate instances or fingers, and no subcircuit of ours carries m=. Every block puts a cparasitic on each output net that leaves it, sized from an estimated route (about 2 fF per 10 um, 10 to 30 fF).

## Signal flow

The mux passes (vinp, vinn) or (vcalp, vcaln) to the vic. The vic forces half of the input across R_S and drives the gates gp (T1) and gn (T2), which the integrator copies into T3 and T4. Its 1:N copies of T1 and T2 inject I_d/N into the VL tap and draw I_d/N from the VH tap of window_ref. The two comp cells compare the ramp with VH and VL. The latch steers the integrator's cascodes, powers one comparator at a time and drives fout.

## Ports

| Block | Ports |
|---|---|
| bias | en vcp vcn vcps vcns ib_n1 ib_n2 ib_p1 ib_p2 ib_hi ib_lo vdd vss |
| ota_n | inp inn out ib vdd vss |
| ota_p | inp inn out ib vdd vss |
| vic_core | see circuit/vic_core.spice |
| vic | vinp vinn en gp gn iwl iwh vcp vcn ib_n1 ib_n2 ib_p1 ib_p2 vdd vss |
| mux | vinp vinn vcalp vcaln cal op on vdd vss |
| window_ref | vref vh vl vpre vss |
| integrator | gp gn g3c g3d g4c g4d ramp en vpre vdd vss |
| trim_array | ramp trim0 trim1 trim2 trim3 trim4 vdd vss |
| comp | inp inn out pwr ib vdd vss |
| latch | sb rb en g3c g3d g4c g4d pwr_hi pwr_lo fout vcps vcns vdd vss |
| channel | vinp vinn vcalp vcaln vref cal en trim0 trim1 trim2 trim3 trim4 fout vdd vss |

## Conventions

| Net | Meaning |
|---|---|
| en | 1 runs the channel. 0 stops the bias and the converter, pulls gp to vdd and gn to vss, ties the ramp to vpre, holds the latch in its charging state with the high comparator powered, and holds fout low. The high comparator and the keeper of each comparator's input pair draw a small supply current |
| vcp, vcn | static cascode gate bias of T1C and T2C, about 0.55 V below vdd and 0.5 V above vss at typical |
| vcps, vcns | the same levels on separate lines, as the low rails of the cascode-gate drivers |
| ib_n1, ib_n2, ib_p1, ib_p2 | bias currents of aux1, OTA1, aux2 and OTA2, sunk by the bias block (3, 1, 3 and 1 uA) |
| ib_hi, ib_lo | 4 uA each, sunk by the bias block from a PMOS diode inside each comparator |
| gp, gn | gates of the T1 and T2 mirrors, shared with T3 and T4 |
| iwl | PMOS 1:N copy of T1, sources I_d/N into the VL tap |
| iwh | NMOS 1:N copy of T2, sinks I_d/N from the VH tap |
| vh, vl, vpre | taps 19/20, 11/20 and 18/20 of the string on vref (0.475, 0.275 and 0.45 V) |
| trim4 to trim0 | binary trim code, 1 connects a unit group to the ramp, 16 is mid-code, a higher code is a lower frequency |
| out of comp | low while inp is above inn and pwr is high, high while pwr is low |
| sb, rb | active-low set (ramp reached VH) and reset (ramp reached VL) of the NAND latch |

## Latch states

| State | fout | g3c | g3d | g4c | g4d | pwr_hi | pwr_lo |
|---|---|---|---|---|---|---|---|
| charging | 0 | vcps | vdd | vss | vcns | 1 | 0 |
| discharging | 1 | vdd | vcps | vcns | vss | 0 | 1 |
| en low | 0 | vcps | vdd | vss | vcns | 1 | 0 |

## Mirror devices

T3 and T4 in the integrator are copies of T1 and T2 in the vic, with the same w, l and ng, so the two files must change together. Every half-period the drivers dump one gate charge into vcps and draw one from vcns, so both rails are source followers in the bias block.
