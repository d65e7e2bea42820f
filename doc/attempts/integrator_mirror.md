# T4 against T2 at low current with the ramp at VL

The specification's limit for the integrator mirrors is 1% between T3 and T1 and between T4 and T2 at 0.05, 0.5 and 0.9 V differential, with the ramp anywhere from VL to VH, at tt, ss_cold and ff_hot. T3 now meets it everywhere (at most 0.51%, at ss_cold and 0.9 V). T4 misses it at 0.05 V with the ramp at VL at every corner, and at 0.5 V at VL at tt and ff_hot. We stop on this limit after the three attempts below.

## Why a static gate level cannot meet it
- T2C and T4C share one gate level, so T4 copies T2's V_DS only while T4C stays saturated. T4C's room at VL is 0.275 V less V_DS(T2).
- With a static gate, V_DS(T2) = vcn - V_GS(T2C) grows by about n V_T ln 20 as I_d falls from full scale to 1 uA (0.11 V at tt, 0.13 V at ff_hot). A level that keeps T2 and T4 at about 0.1 V at full scale leaves T2 at 0.25 to 0.30 V at 1 uA, and T4C then has 0 to 25 mV at VL.
- At 1 uA, T4 (16u/1u) changes by about 1.1% per 10 mV of V_DS at tt, so a few mV of T4C's drain-induced shift between vb (0.59 V) and the ramp (0.275 V) is already 1%.

## Attempts

| # | Change | 0.05 V at VL (tt, ss_cold, ff_hot) | Worst of all cases (tt, ss_cold, ff_hot) | Run |
|---|---|---|---|---|
| 1a | Driver rails regulated onto vcp and vcn, vcn replica resistor 270 um (0.12 V on T2 at full scale at tt) | -1.95, -1.61, -5.27% | 1.95, 1.61, 5.27% | integrator_mirror |
| 1b | As 1a with 205 um | -1.78, -1.55, -3.43% | 1.78, 1.94, 3.43% (0.9 V at VL at ss_cold) | integrator_mirror |
| 1c | As 1a with 235 um (0.11 V), as committed | -1.84, -1.58, -4.17% | 1.84, 1.58, 4.17% (0.5 V at VL: -1.11, -1.14, -1.24%) | integrator_mirror |
| 2 | Best static level for T2C and T4C, swept from 0.2 to 0.6 V | -1.70, -1.49, -2.84% (best for this case alone) | 1.79% at 0.41 V, 1.57% at 0.48 V, 2.93% at 0.31 V | integrator_level_sweep |
| 3 | As 2 with T2C, T4C and T4D at 32u/1u, for less drain-induced shift | -1.31, -1.18, -1.96% | 1.38% at 0.36 V, 1.23% at 0.43 V, 2.06% at 0.27 V | integrator_level_sweep |

Each run is `signoff sim signoff/makvic.toml BENCH --corner CORNER --samples 0`. Attempt 1c is the design as committed. A lower drop helps ff_hot and costs ss_cold at full scale, where T2 and T4 already sit at 0.081 V with 235 um. Attempt 3 changes a converter device as well, so it is a comparison only and is not built.

## What would meet it
- A cascode line that follows I_d: vcn = V_GS(T2C at I_d) + a fixed V_DS, from a small copy of T2's current in a diode replica of T2C at a higher current density. Only the vic sees gn, and the bias block's ports carry no copy of I_d, so this belongs with the converter or needs a port.
- Or a higher VL, which is the window's.
