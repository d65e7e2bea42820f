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

RESULTS_TABLE

## Benches

Every bench is a plain ngspice deck in bench/, run by `signoff` at the corners tt, ss_cold (ss, 1.08 V, -40 C) and ff_hot (ff, 1.32 V, 105 C). The channel decks share bench/fixture.spice, which feeds the inputs through 10 kOhm, vref and the calibration reference through 1 kOhm, and en, cal and trim through 1 kOhm with 100 ps edges, and loads fout with a kit flip-flop and 30 fF. The Python package makvic/ measures frequency from threshold crossings of fout, averaged over whole periods after the first two once 2 us have passed since enable, fits linearity and picks worst cases. Its tests are in tests/.

| Command | What it runs |
|---|---|
| `make sim BENCH=linearity CORNER=ss_cold` | one bench at one corner |
| `make sizing` | the gm/ID and comparator-delay sweeps that write doc/tables/ |
| `make plots` | the transfer curves in doc/plots/ from the last whole run |

Simulations use `method=gear reltol=1e-4 rshunt=1e12`. The shunt of 1 TOhm on every node is a simulator aid against 'timestep too small' stops, which the comparator met while it sat near its trip point during start-up. It adds 1 pA/V, far below the 70 nA leakage budget of the ramp.

## Not built yet

The calibration logic, the model, the drawn core and the planted faults are not built yet. Their rows stand on signoff/pending with the reason.
