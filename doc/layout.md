# Drawn core

We draw the four blocks of the core (integrator, trim_array, comp, latch) with the kit's PCells and simulate the channel on their extracted netlists. The bias block, the converter, the multiplexer and the window string stay schematic with their estimated wire loads.

![Drawn core](plots/core_layout.png)

The four blocks at one scale, from left to right integrator, trim_array, comp and latch, as written to build/gds/ by `make layout` and rendered by `python3 -m layout.plot` with the kit's layer properties.

## Flow

- `python3 -m layout.draw` (or `make layout`) reads every device variant of the four schematics, has KLayout draw each from the kit's PCell library once (layout/pcells.py), and places them with gdstk. Each block is one file in layout/, with the placement written out by hand. The wiring of integrator, trim_array and latch is written out too. The comparator's signal nets are laid by a small track router in layout/comp.py, which takes each pin up or down to a Metal3 track of its net and joins the tracks with a Metal4 spine. layout/draw.py holds what the blocks share: a MOS with its gate bar, source rail and drain bus, single fingers abutted into one diffusion, via stacks, taps and pins.
- Each block has a configuration of kind analog (signoff/integrator.toml, trim_array.toml, comp.toml, latch.toml). `signoff run` checks DRC with the kit's KLayout deck, LVS with Magic and netgen, extracts capacitance only, and runs one row on the block alone at tt, ss_cold and ff_hot.
- signoff/makvic.toml lists the four layouts, so every channel row runs on their extracted netlists. The drawn blocks have lost their estimated wire loads. The routes between drawn blocks are not drawn, since there is no top-level assembly yet, and carry no load in these runs.
- `make rules` measures two rules of the specification ourselves on the four GDS files (layout/rules.py): every part of an N+ area outside a well within 20 um of a substrate tie (LU.b), and the space beside wide lines on Metal1 to Metal5 and TopMetal2. It also reads the trim array back from its GDS and counts the unit capacitors under each bit, since LVS compares only the total MIM area of a net.

## Blocks

| Block | Size (um) | Matching | Own row |
|---|---|---|---|
| integrator | 38.1 x 17.7 | T3 and T4 each with a dummy finger at both ends on the source rail; ramp and dump cascodes interleaved in pairs on one diffusion (CCDD CCDD DDCC DDCC, and CCDD DDCC for T4C and T4D) with a dummy at each end | integrator_leakage |
| trim_array | 148.6 x 84.9 | 54 units in a 11 x 5 common-centroid map, bit 0 at the centre and every bit point-symmetric, a ring of 36 dummy units and one inner dummy on vss | trim_span |
| comp | 42.3 x 36.8 | input pair ABBA on one diffusion, preamplifier loads side by side between rppd dummies, tail copies on one diffusion with the diode near its middle | comp_wake |
| latch | 122.4 x 37.2 | the a and b halves mirror images about the RS latch, two 36 um MIM decouplers beside the logic | latch_delay |

Each block's own row on the block alone, from the whole run of `.ci/run` on a fresh clone of c6d3742, each block extracted and the blocks around it on their schematics:

| Row | Block | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| integrator_leakage | integrator | at most 70 nA | 0.103 | 0.002 | 19.81 |
| trim_span | trim_array | at least 25 % | 26.09 | 26.24 | 25.55 |
| comp_wake | comp | at most 15 ns | 4.38 | 5.11 | 5.37 |
| latch_delay | latch | at most 0.70 ns | 0.407 | 0.626 | 0.299 |

DRC with the kit's KLayout deck and LVS pass on all four. Antenna and density rules were not run (signoff notes this).

## Faults

- tests/faults/integrator_vdd_via.patch leaves out the via stack that takes the vdd riser of T4D down to the well tie. LVS of signoff/integrator.toml must fail.
- tests/faults/trim_msb_gate.patch gives the switch of the 16-unit bit the gate trim3 in the schematic. LVS of signoff/trim_array.toml must fail, since the drawn array no longer matches.
- tests/test_layout_rules.py and tests/test_trim_weights.py plant a far N+ area in a copy of the drawn integrator, wide lines too close, and a unit moved from one bit to another, and require our own checks to catch each.
