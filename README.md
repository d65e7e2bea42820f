# MAKVIC

MAKVIC is a self-calibrating differential voltage-to-frequency monitor channel for the diagnostics block of an optical-transceiver chip, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 105 C). It turns 0.05 to 0.9 V differential into a 10 MHz/V square wave that a controller counts, and is meant to trim its own gain at power-up against a 0.8 V reference.

```
make channel        # set up, then run the whole channel at typical and print its frequency
make test           # pytest, then signoff run on every configuration in signoff/
```

The project needs `ngspice` (45), `klayout` and `signoff` on the path, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which `.ci/run` prints.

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

The core of integrator, trim_array, comp and latch is drawn by short gdstk scripts in layout/ from the kit's PCells (`make layout` writes build/gds/). Each drawn block has its own configuration in signoff/ with DRC, LVS, C-only extraction and one row on the block alone, and the channel rows run on their extracted netlists. doc/layout.md describes the drawing and its checks.

Ports and conventions are in doc/blocks.md, the review of the plan in doc/design_review.rst, and the design failures met on the way in doc/failures/.

## Results

Every figure below comes from the whole run of `.ci/run` on a fresh clone of commit d229cd0 (73 min wall, 536 CPU-min on 8 cores), on the schematic. The run ended SIGNOFF OPEN. A second whole run on b52ea4c, which changes only docs, the results table and the plots, gave an identical values.csv (77 min wall). The tables are printed by `python3 -m makvic.results LIMITS build/signoff/makvic/spec/values.csv` from that run. A mismatch row shows the range of its 20 samples at tt, or its statistic.

| Row | Limit | tt | ss_cold | ff_hot | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|
| function_typical | 3.75 to 6.25 MHz | 4.927 |  |  | 4.927 at tt | schematic | met |
| function | 3.75 to 6.25 MHz | 4.927 | 4.12 | 5.947 | 5.947 at ff_hot | schematic | met |
| sensitivity_calibrated | 9.75 to 10.25 MHz/V |  |  |  | | | not measured |
| sensitivity_midcode | 7.5 to 12.5 MHz/V | 10.04 | 8.273 | 12.15 | 12.15 at ff_hot | schematic | met |
| sensitivity_midcode_mismatch | 7.5 to 12.5 MHz/V | 9.813 to 10.4, 20 samples |  |  | 10.4 at tt sample 10 | schematic | met |
| offset_before_trim | reported kHz | -38.85 | -12.8 | -68.78 | -68.78 at ff_hot | schematic | reported, stretch |
| trim_span | at least 25 % | 26.69 | 26.76 | 26.45 | 26.45 at ff_hot | schematic | met |
| linearity | at most 1 % FS | 0.3617 | 0.5488 | 0.3569 | 0.5488 at ss_cold | schematic | met |
| linearity_stretch | at most 0.25 % FS | 0.3617 | 0.5488 | 0.3569 | 0.5488 at ss_cold | schematic | missed, stretch |
| vcm_rejection | at most 1 % | 0.6607 |  |  | 0.6607 at tt | schematic | met |
| startup | at most 2 us | 1.77 | 3.794 | 2.122 | 3.794 at ss_cold | schematic | missed |
| calibration_time | at most 400 us |  |  |  | | | not measured |
| power | at most 0.5 mW | 0.2178 |  |  | 0.2178 at tt | schematic | met |
| phase_margin_main_n | at least 45 deg | 61.97 | 70.6 | 58.87 | 58.87 at ff_hot | schematic | met |
| phase_margin_aux_n | at least 45 deg | 61.1 | 60.83 | 52.58 | 52.58 at ff_hot | schematic | met |
| phase_margin_main_p | at least 45 deg | 68.96 | 70.68 | 63.53 | 63.53 at ff_hot | schematic | met |
| phase_margin_aux_p | at least 45 deg | 58.45 | 64.93 | 52.37 | 52.37 at ff_hot | schematic | met |
| bias_startup | at most 1 us | 0.5005 | 0.5776 | 0.4354 | 0.5776 at ss_cold | schematic | met |
| model_agreement | at most 1 % |  |  |  | | | not measured |
| logic_bench | at most 0 |  |  |  | | | not measured |
| logic_reset | at most 0 |  |  |  | | | not measured |
| logic_route | at most 0 |  |  |  | | | not measured |
| logic_slack_slow | at least 0 ns |  |  |  | | | not measured |
| logic_slack_fast | at least 0 ns |  |  |  | | | not measured |

The rows of our own, from the block benches in the same run:

| Row | Limit | tt | ss_cold | ff_hot | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|
| integrator_leakage | at most 70 nA | 0.9797 | 0.0795 | 25.66 | 25.66 at ff_hot | schematic | met |
| integrator_mirror | at most 1 % | 1.839 | 1.575 | 4.175 | 4.175 at ff_hot | schematic | missed |
| window_settle | at most 1 us | 0.7893 | 0.9397 | 0.654 | 0.9397 at ss_cold | schematic | met |
| comp_wake | at most 15 ns | 11.29 | 13.81 | 10.61 | 13.81 at ss_cold | schematic | met |
| comp_loop_residual | at most 0.45 ns | 0.08751 | 0.2964 | 0.06922 | 0.2964 at ss_cold | schematic | met |
| comp_offset | at most 2 mV | 2.236 (sigma of 20 samples) |  |  | 2.236 at tt, sigma of 20 samples | schematic | missed |
| vic_startup_settle | at most 1 us | 2.333 | 4.529 | 1.796 | 4.529 at ss_cold | schematic | missed |
| vic_startup_order | at least 0 ns | -56.57 | -388.5 | -200 | -388.5 at ss_cold | schematic | missed |
| vic_recovery | at most 2 us | 3.184 | 6.994 | 1.734 | 6.994 at ss_cold | schematic | missed |
| vic_offset_sigma | at most 3 mV | 2.862 (sigma of 20 samples) |  |  | 2.862 at tt, sigma of 20 samples | schematic | met |

Every row that is missed or not measured stands on signoff/pending with its reason. The stretch row linearity_stretch gates nothing. `make crossings` and `make lowend` run outside CI. Crossings ran on b77fbe4 and are in doc/crossings.md, with their misses on signoff/pending. `make lowend` on d229cd0 (JOBS=7, 13.5 min wall) gave 0.427 to 0.512 MHz at 0.05 V over the 20 seeds, every seed oscillating.

## Benches

Every bench is a plain ngspice deck in bench/, run by `signoff` at the corners tt, ss_cold (ss, 1.08 V, -40 C) and ff_hot (ff, 1.32 V, 105 C). The channel decks share bench/fixture.spice, which feeds the inputs through 10 kOhm, vref and the calibration reference through 1 kOhm, and en, cal and trim through 1 kOhm with 100 ps edges, and loads fout with a kit flip-flop and 30 fF. The Python package makvic/ measures frequency from threshold crossings of fout, averaged over whole periods after the first two once 2 us have passed since enable, fits linearity and picks worst cases. The start-up bench records at least 6 us at each input, since its last periods are the settled reference, and its post script refuses a record whose last two periods still differ by more than 0.5% from the two before. Its tests are in tests/.

| Command | What it runs |
|---|---|
| `make sim BENCH=linearity CORNER=ss_cold` | one bench at one corner |
| `make sizing` | the gm/ID and comparator-delay sweeps that write doc/tables/ |
| `make plots` | the transfer curves in doc/plots/ from the last whole run |
| `make lowend` | the channel at 0.05 V over the 20 mismatch seeds of the mid-code row, outside CI |
| `make crossings` | each block's shortest bench and midcode at ff with 1.08 V and 105 C and with the passives against the transistors, outside CI (results in doc/crossings.md) |

Simulations use `method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 chgtol=1e-16 klu`. The charge tolerance of 0.1 fC lets the step control see the few fC that a comparator node swings in a trip, which ended the 'timestep too small' stops (doc/failures/timestep_at_comparator_trip.md). The KLU solver finds the operating point of every mismatch sample, where the default solver failed in four of twenty. A looser reltol of 1e-3 halved the CPU but let a false fout glitch through at ff_hot (doc/failures/relative_tolerance_glitch.md). The shunt of 1 TOhm on every node is 1 pA/V, far below the 70 nA leakage budget of the ramp.

## Not built yet

The calibration logic, the model and the drawn core are not built yet, nor three of the four planted faults. Their rows stand on signoff/pending with the reason. The planted circuit fault that is built, tests/faults/trim_msb_gate.patch, wires the switch of the 16-unit trim bit to trim3, and signoff's faults check requires the trim span row to fail with it.
