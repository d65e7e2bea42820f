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

Every figure below comes from the whole run of `.ci/run` on a fresh clone of commit cd7df93, with nothing else running. The run ended with exit 0 and SIGNOFF OPEN in 95 min wall on 8 cores, and the four core cells each ended SIGNOFF PASS. Integrator, trim_array, comp and latch are simulated from their C-only extraction, the bias block, the converter, the multiplexer and the window string from their schematics. signoff writes "schematic" in the Netlist column for every row of such a mixed run. The tables are printed by `python3 -m makvic.results CONFIG build/signoff/makvic/spec/values.csv` from that run, with the limits file for the first and signoff/makvic.toml for the second. A mismatch row shows the range of its 20 samples at tt, or its statistic. The trim_span row alone comes from the trim records of the later run on 3f14232 (whose values.csv equals this one), read again once the trim post script took up the settled-period rule of the other frequency benches (23.82% at ss_cold before, tt and ff_hot unchanged).

| Row | Limit | tt | ss_cold | ff_hot | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|
| function_typical | 3.75 to 6.25 MHz | 4.814 |  |  | 4.814 at tt | schematic | met |
| function | 3.75 to 6.25 MHz | 4.814 | 4.029 | 5.79 | 4.029 at ss_cold | schematic | met |
| sensitivity_calibrated | 9.75 to 10.25 MHz/V |  |  |  | | | not measured |
| sensitivity_midcode | 7.5 to 12.5 MHz/V | 9.837 | 8.19 | 11.89 | 11.89 at ff_hot | schematic | met |
| sensitivity_midcode_mismatch | 7.5 to 12.5 MHz/V | 9.593 to 10.09, 20 samples |  |  | 9.593 at tt sample 6 | schematic | met |
| offset_before_trim | reported kHz | -42.96 | -22.43 | -74.62 | -74.62 at ff_hot | schematic | reported, stretch |
| trim_span | at least 25 % | 23.85 | 23.80 | 23.71 | 23.71 at ff_hot | schematic | missed |
| linearity | at most 1 % FS | 0.452 | 0.4124 | 0.465 | 0.465 at ff_hot | schematic | met |
| linearity_stretch | at most 0.25 % FS | 0.452 | 0.4124 | 0.465 | 0.465 at ff_hot | schematic | missed, stretch |
| vcm_rejection | at most 1 % | 0.6521 |  |  | 0.6521 at tt | schematic | met |
| startup | at most 2 us | 1.685 | 3.8 | 1.734 | 3.8 at ss_cold | schematic | missed |
| calibration_time | at most 400 us |  |  |  | | | not measured |
| power | at most 0.5 mW | 0.2284 |  |  | 0.2284 at tt | schematic | met |
| phase_margin_main_n | at least 45 deg | 61.97 | 70.6 | 58.86 | 58.86 at ff_hot | schematic | met |
| phase_margin_aux_n | at least 45 deg | 61.1 | 60.83 | 52.53 | 52.53 at ff_hot | schematic | met |
| phase_margin_main_p | at least 45 deg | 68.93 | 70.66 | 63.48 | 63.48 at ff_hot | schematic | met |
| phase_margin_aux_p | at least 45 deg | 58.38 | 64.88 | 52.36 | 52.36 at ff_hot | schematic | met |
| bias_startup | at most 1 us | 0.5548 | 0.6287 | 0.4791 | 0.6287 at ss_cold | schematic | met |
| model_agreement | at most 1 % |  |  |  | | | not measured |
| logic_bench | at most 0 |  |  |  | | | not measured |
| logic_reset | at most 0 |  |  |  | | | not measured |
| logic_route | at most 0 |  |  |  | | | not measured |
| logic_slack_slow | at least 0 ns |  |  |  | | | not measured |
| logic_slack_fast | at least 0 ns |  |  |  | | | not measured |

The rows of our own, from the block benches in the same run:

| Row | Limit | tt | ss_cold | ff_hot | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|
| integrator_leakage | at most 70 nA | 0.8339 | 0.07829 | 25.98 | 25.98 at ff_hot | schematic | met |
| integrator_mirror | at most 1 % | 1.838 | 1.575 | 4.169 | 4.169 at ff_hot | schematic | missed |
| window_settle | at most 1 us | 0.7893 | 0.9397 | 0.654 | 0.9397 at ss_cold | schematic | met |
| comp_wake | at most 15 ns | 5.568 | 7.504 | 4.83 | 7.504 at ss_cold | schematic | met |
| comp_loop_residual | at most 0.45 ns | 0.1083 | 0.3346 | 0.1526 | 0.3346 at ss_cold | schematic | met |
| comp_offset | at most 2 mV | 1.803 (sigma of 20 samples) |  |  | 1.803 at tt, sigma of 20 samples | schematic | met |
| vic_startup_settle | at most 1 us | 2.237 | 4.448 | 1.339 | 4.448 at ss_cold | schematic | missed |
| vic_startup_order | at least 0 ns | -47.2 | 89.84 | -52.56 | -52.56 at ff_hot | schematic | missed |
| vic_recovery | at most 2 us | 3.185 | 7.001 | 1.732 | 7.001 at ss_cold | schematic | missed |
| vic_offset_sigma | at most 3 mV | 2.862 (sigma of 20 samples) |  |  | 2.862 at tt, sigma of 20 samples | schematic | met |

Every row that is missed or not measured stands on signoff/pending with its reason. The stretch row linearity_stretch gates nothing. `make crossings` and `make lowend` run outside CI. Crossings ran on 6034e0e with the core extracted and are in doc/crossings.md, with their misses on signoff/pending. Start-up at six further supply and temperature corners ran on db54a39 and is in the same document. `make lowend JOBS=7` ran on c6d3742 with the core extracted (8 min wall) and gave 0.419 to 0.517 MHz at 0.05 V over the 20 seeds, every seed oscillating.

## Run time

`time bash .ci/run` on the same fresh clone of cd7df93 took 5719 s wall and 41,112 CPU-seconds (40,941 user and 171 system) on 8 cores of 2.0 GHz, with eight ngspice runs at a time. The same run on 3f14232, which changes only documents and one shared loop in makvic/measure.py, took 5035 s wall and 35,826 CPU-seconds and gave the same values.csv to the last digit. Either is about four times the 9,000 CPU-seconds of the plan, and the miss stands on signoff/pending. Each ngspice run is one thread, so its time from deck to log is its CPU time. The table sums those times by bench from the run folders of the same run.

| Bench | Runs | CPU-seconds | Longest run (s) |
|---|---|---|---|
| midcode | 23 | 13,955 | 729 |
| startup | 3 | 7,448 | 2,814 |
| linearity | 3 | 6,820 | 2,408 |
| comp | 23 | 5,022 | 251 |
| trim | 3 | 3,169 | 1,130 |
| vcm | 1 | 756 | 756 |
| channel | 3 | 628 | 213 |
| vic_offset | 20 | 538 | 36 |
| stability | 3 | 471 | 180 |
| integrator_mirror | 3 | 447 | 168 |
| power | 1 | 417 | 417 |
| bias_startup | 3 | 225 | 79 |
| vic_startup | 3 | 211 | 75 |
| integrator_leakage | 3 | 171 | 60 |
| latch_delay (latch) | 3 | 116 | 42 |
| vic_recovery | 3 | 70 | 24 |
| trim_array_span (trim_array) | 3 | 39 | 14 |
| comp_wake (comp) | 3 | 30 | 11 |
| integrator_leakage (integrator) | 3 | 11 | 4 |
| window_shrink | 3 | 2 | 1 |
| all ngspice runs | 113 | 40,545 | |

The other 570 CPU-seconds or so go to pytest, the drawing, extraction, DRC and LVS of the core, the post scripts and the planted faults.

Most of each frequency record goes to the comparator trips. In midcode at tt and 0.9 V (`signoff sim`, run n_mid, with the decks of cd7df93 but a 1.5 us record) 690 of the 833 time points of a period fall in about 10 ns around the two trips, where the charge tolerance of 0.1 fC holds the step near 4 ps.

## Benches

Every bench is a plain ngspice deck in bench/, run by `signoff` at the corners tt, ss_cold (ss, 1.08 V, -40 C) and ff_hot (ff, 1.32 V, 105 C). The channel decks share bench/fixture.spice, which feeds the inputs through 10 kOhm, vref, the calibration reference and cal through 1 kOhm, and loads fout with a kit flip-flop and 30 fF. The trim pins are driven the same way, with a fixed code from bench/trim_code.spice or with the steps of bench/trim_steps.spice. Every frequency deck starts from the channel's operating point, with en high from t = 0 and the latch and the ramp set by .ic (bench/enable_high.spice). Only the start-up deck steps en, through 1 kOhm with a 100 ps edge (bench/enable_step.spice). The Python package makvic/ measures frequency from threshold crossings of fout over the whole periods at the end of a record that lie within 0.1% of their mean. There must be at least four of them over at least 0.5 us, and at least half the periods of the record, or the bench fails as not settled. It also fits linearity and picks worst cases. The start-up bench records at least 6 us at each input, since its last periods are the settled reference, and its post script refuses a record whose last two periods still differ by more than 0.5% from the two before. The trim bench runs the channel on the 0.8 V calibration reference and steps the code from 16 to 31 at 1.5 us and to 0 at 3.2 us, as the calibration logic steps it. Its post script reads the code off the trim pins, takes the frequency of each code from its settled periods by the same rule, and reports the smaller of the gain spans up (code 0) and down (code 31). bench/trim_capacitance.sp reads the ramp capacitance at the same codes by AC. The tests of the measurement code are in tests/.

| Command | What it runs |
|---|---|
| `make sim BENCH=linearity CORNER=ss_cold` | one bench at one corner |
| `make sizing` | the gm/ID and comparator-delay sweeps that write doc/tables/ |
| `make plots` | the transfer curves in doc/plots/ from the last whole run |
| `make lowend` | the channel at 0.05 V over the 20 mismatch seeds of the mid-code row, outside CI |
| `make crossings` | each block's shortest bench and midcode at ff with 1.08 V and 105 C and with the passives against the transistors, outside CI (results in doc/crossings.md) |

Simulations use `method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 chgtol=1e-16 klu`. The charge tolerance of 0.1 fC lets the step control see the few fC that a comparator node swings in a trip, which ended the 'timestep too small' stops (doc/failures/timestep_at_comparator_trip.md). The KLU solver finds the operating point of every mismatch sample, where the default solver failed in four of twenty. A looser reltol of 1e-3 halved the CPU but let a false fout glitch through at ff_hot (doc/failures/relative_tolerance_glitch.md). The shunt of 1 TOhm on every node is 1 pA/V, far below the 70 nA leakage budget of the ramp.

## Not built yet

The calibration logic, its flow and the model are not built yet, and with them the calibrated sensitivity, the calibration time and the two planted faults that come with them (a circuit slip that moves a model figure and a logic slip). Their rows stand on signoff/pending with the reason.

Three planted faults are built, each a patch that signoff applies to a copy:

| Fault | Configuration | Slip | Must fail |
|---|---|---|---|
| miller_digit | signoff/makvic.toml | Miller capacitor of the upper main loop typed 3.2 um for 32 um | phase_margin_main_n |
| integrator_vdd_via | signoff/integrator.toml | via stack of the T4D vdd riser left out of the drawing | LVS |
| trim_msb_gate | signoff/trim_array.toml | switch of the 16-unit trim bit gated by trim3 in the schematic | LVS |
