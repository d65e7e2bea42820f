# MAKVIC

MAKVIC is a self-calibrating differential voltage-to-frequency monitor channel for the diagnostics block of an optical-transceiver chip, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 105 C). It turns 0.05 to 0.9 V differential into a 10 MHz/V square wave that a controller counts, and is meant to trim its own gain at power-up against a 0.8 V reference.

```
make channel        # set up, then run the whole channel at typical and print its frequency
make test           # pytest, then signoff run on every configuration in signoff/
```

The project needs `ngspice` (45) and `signoff` on the path, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which `.ci/run` prints.

## Design

```
 vinp,vinn ─┐                 ┌──────────── bias (beta multiplier, start-up, en) ─────────────┐
 vcalp,vcaln┴─ mux ── vic ── gp,gn ── integrator ── ramp ──┬── comp (at VH) ──┐                │
                 ▲    (ota_n x2, ota_p x2,  (T3 T3C T3D,     │  trim_array      │           latch ── fout
                cal    R_S, dividers,        T4 T4C T4D,     ├── comp (at VL) ──┘ (NAND RS, drivers)
                       1:N copies)           steering)  ▲ trim[4:0]
 vref (0.5 V) ── window_ref (20-unit string, VH 0.475 V, VL 0.275 V, copy-current inputs)
```

The channel follows the rail-to-rail differential converter of Azcona et al., "A rail-to-rail differential quasi-digital converter for low-power applications" (Sect. 2). An attenuating V-I converter (vic) forces half of the input across R_S = 25 kOhm while both ends of R_S stay at the input common mode, so I_d = V_d / (2 R_S). The integrator copies I_d into a grounded trimmable capacitor and steers it between the ramp and a dump path by switching the cascode gates, so the mirrors never turn off. A window comparator on taps of the 0.5 V reference reverses the current at 0.475 V and 0.275 V through a NAND RS latch. Copies of I_d narrow the window with the input to cancel the loop delay. With C = 5 pF and a 0.2 V window the sensitivity is 1 / (4 R_S C dV) = 10 MHz/V.

| Block | File | Contents |
|---|---|---|
| bias | circuit/bias.spice | beta multiplier in rppd, start-up, enable, cascode lines, driver rails |
| ota_n, ota_p | circuit/ota_n.spice, circuit/ota_p.spice | single-stage OTAs with NMOS and PMOS inputs |
| vic_core, vic | circuit/vic_core.spice, circuit/vic.spice | attenuating converter, Miller RC compensation, 1:N copies |
| mux | circuit/mux.spice | transmission gates for the calibration reference |
| window_ref | circuit/window_ref.spice | 20-unit rppd string with decoupled taps |
| integrator | circuit/integrator.spice | T3 and T4 with ramp and dump cascodes, ramp precharge |
| trim_array | circuit/trim_array.spice | 5-bit binary cap_cmim array with bottom-plate switches |
| comp | circuit/comp.spice | PMOS-input continuous-time comparator, power-switched |
| latch | circuit/latch.spice | NAND RS latch, cascode-gate drivers, comparator power, fout buffer |
| channel | circuit/channel.spice | all of the above, no devices of its own |

Ports and conventions are in doc/blocks.md, the review of the plan in doc/design_review.rst, and the design failures met on the way in doc/failures/.

## Results

| Row | Limit | tt | ss_cold | ff_hot | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|
| function_typical | 3.75 to 6.25 MHz | 4.948 |  |  | 4.948 at tt | schematic | met |
| function | 3.75 to 6.25 MHz | 4.948 | 3.645 | 6.065 | 3.645 at ss_cold | schematic | missed |
| sensitivity_calibrated | 9.75 to 10.25 MHz/V |  |  |  | | | not measured |
| sensitivity_midcode | 7.5 to 12.5 MHz/V |  |  |  | | | not measured |
| sensitivity_midcode_mismatch | 7.5 to 12.5 MHz/V |  |  |  | | | not measured |
| offset_before_trim | reported kHz |  |  |  | | | not measured |
| trim_span | at least 25 % | 26.63 | 26.7 | 26.36 | 26.36 at ff_hot | schematic | met |
| linearity | at most 1 % FS |  |  |  | | | not measured |
| linearity_stretch | at most 0.25 % FS |  |  |  | | | not measured |
| vcm_rejection | at most 1 % |  |  |  | | | not measured |
| startup | at most 2 us |  |  |  | | | not measured |
| calibration_time | at most 400 us |  |  |  | | | not measured |
| power | at most 0.5 mW | 0.3387 |  |  | 0.3387 at tt | schematic | met |
| phase_margin_main_n | at least 45 deg | 75.28 | 50.2 | -180 | -180 at ff_hot | schematic | missed |
| phase_margin_aux_n | at least 45 deg | 49.62 | 45.24 | -180 | -180 at ff_hot | schematic | missed |
| phase_margin_main_p | at least 45 deg | 81.83 | 82.99 | 85.7 | 81.83 at tt | schematic | met |
| phase_margin_aux_p | at least 45 deg | 49.9 | 57.69 | 47.33 | 47.33 at ff_hot | schematic | met |
| bias_startup | at most 1 us | 0.5741 | 0.645 | 0.5188 | 0.645 at ss_cold | schematic | met |
| model_agreement | at most 1 % |  |  |  | | | not measured |
| logic_bench | at most 0 |  |  |  | | | not measured |
| logic_reset | at most 0 |  |  |  | | | not measured |
| logic_route | at most 0 |  |  |  | | | not measured |
| logic_slack_slow | at least 0 ns |  |  |  | | | not measured |
| logic_slack_fast | at least 0 ns |  |  |  | | | not measured |

Figures from the whole run `signoff run signoff/makvic.toml` on commit f33a691 (19 min wall, 105 min CPU on 8 cores), every one on the schematic. Its verdict was SIGNOFF FAIL only because signoff/pending did not yet list the misses; with the list as committed the same run ends SIGNOFF OPEN. A row is blank at a corner where that corner's run gave no value. The runs that did give values, read from their post logs:

- sensitivity_midcode: 9.71 MHz/V at tt (offset 43.5 kHz), 6.05 MHz/V at ss_cold (offset 218 kHz), not measured at ff_hot.
- sensitivity_midcode_mismatch: 16 of 20 samples from 8.48 to 11.69 MHz/V, 4 samples stopped.
- startup: 2.29 us at ss_cold and 1.12 us at ff_hot, not measured at tt.
- channel duty cycle: 49.8% at tt, 45.0% at ss_cold, 50.2% at ff_hot.

Every row not met is missed or not measured, as the Status column says, and stands on signoff/pending with its reason. The main open problem is that ngspice stops with 'timestep too small' in some runs while a comparator crosses its threshold, so the linearity, vcm and startup rows have no value at tt in this run. Earlier `signoff sim` runs at tt, one comparator change before this commit, measured linearity 0.34% of full scale, vcm change 0.66% and start-up 1.27 us (doc/plots/transfer_tt.png is from that linearity run).

## Benches

Every bench is a plain ngspice deck in bench/, run by `signoff` at the corners tt, ss_cold (ss, 1.08 V, -40 C) and ff_hot (ff, 1.32 V, 105 C). The channel decks share bench/fixture.spice, which feeds the inputs through 10 kOhm, vref and the calibration reference through 1 kOhm, and en, cal and trim through 1 kOhm with 100 ps edges, and loads fout with a kit flip-flop and 30 fF. The Python package makvic/ measures frequency from threshold crossings of fout, averaged over whole periods after the first two once 2 us have passed since enable, fits linearity and picks worst cases. Its tests are in tests/.

| Command | What it runs |
|---|---|
| `make sim BENCH=linearity CORNER=ss_cold` | one bench at one corner |
| `make sizing` | the gm/ID and comparator-delay sweeps that write doc/tables/ |
| `make plots` | the transfer curves in doc/plots/ from the last whole run |
| `make lowend` | the channel at 0.05 V over the 20 mismatch seeds of the mid-code row, outside CI |
| `make crossings` | each block's shortest bench and midcode at ff with 1.08 V and 105 C and with the passives against the transistors, outside CI |

Simulations use `method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 chgtol=1e-16 klu`. The charge tolerance of 0.1 fC lets the step control see the few fC that a comparator node swings in a trip, which ended the 'timestep too small' stops (doc/failures/timestep_at_comparator_trip.md). The KLU solver finds the operating point of every mismatch sample, where the default solver failed in four of twenty. A looser reltol of 1e-3 halved the CPU but let a false fout glitch through at ff_hot (doc/failures/relative_tolerance_glitch.md). The shunt of 1 TOhm on every node is 1 pA/V, far below the 70 nA leakage budget of the ramp.

## Not built yet

The calibration logic, the model, the drawn core and the planted faults are not built yet. Their rows stand on signoff/pending with the reason.
