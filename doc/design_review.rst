Design review
=============

The plan of the channel was reviewed before design work by reviewers who had no part in it, and again later by reading the plan and the specification. Each finding below is a failing case that they worked through by hand. The table gives the fix as built and the run that covers it. Every figure comes from the schematic. Figures at the three corners come from the whole sign-off run (`signoff run signoff/makvic.toml`), and the block benches that no row uses (comp, integrator_leakage, window_shrink) from `signoff sim signoff/makvic.toml BENCH --corner tt`.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R1
     - At ss_cold an NMOS pair on VH (0.45 V) has V_GS near 0.3 V against a threshold near 0.6 V, so the high comparator has no gate drive and its delay is out of reach.
     - high
     - Both comparators are one cell, comp, with a PMOS input pair. The cell is used at VH in the charging half and at VL in the discharging half.
     - Bench comp at tt: tail V_DS 0.29 V at VH and 0.45 V at VL, pair current 29.0 uA, comparator delay 1.86 ns (VH) and 1.69 ns (VL) at 3.6 mV/ns, 7.67 and 5.24 ns at 0.2 mV/ns, wake-up 8.2 ns, loop delay to the cascode gate 2.34 and 2.11 ns. The loop delay misses the plan's 0.7 ns, which the window compensation has to absorb. The ss_cold run comes with the corners.
   * - R2
     - At ff_hot an off ramp cascode with V_GS = 0 leaks 0.5 to 0.75 uA, an input offset of 11 to 17 mV that calibration turns into 1.4 to 2.2% of slope error.
     - high
     - The integrator steers its current. Dump cascodes T3D and T4D take it in the other half-period, so T3 and T4 stay saturated and an off ramp cascode has its gate beyond its source. The ramp and dump cascodes of a side are equal, so the driver charge cancels.
     - Bench integrator_leakage at tt: 0.05 nA of off-state leakage on the ramp in total, 18.02 uA charging and 17.89 uA discharging at 18 uA. The ff_hot run and the calibration bench come with the corners and the calibration logic.
   * - R3
     - At ss_cold and 0.9 V node X1 is 30 mV below vdd. A strongly driven T_A1 in triode loses the upper attenuator loop's gain.
     - high
     - R1 to R4 are 100 kOhm or more, so the dividers carry at most 2.3 uA, and T_A1 and T_A2 are wide weak-inversion devices.
     - Bench stability at three inputs, each margin the lowest of 0.05, 0.5 and 0.9 V: at tt 75 and 50 degrees on the upper main and aux loops, 82 and 50 degrees on the lower ones. At ss_cold 50 and 45 degrees upper, 83 and 58 lower. At ff_hot the lower loops keep 86 and 47 degrees, and the bench finds no crossover on the upper loops, which stands on the pending list.
   * - R4
     - With R_S and C both 10% low the mid-code sensitivity rises 23.5%, and a 1:50 copy on the string over-corrects the delay.
     - high
     - The typical mid-code sensitivity is centred below 10 MHz/V, and the copy ratio N is set for the typical loop delay.
     - Bench window_shrink at tt: 24.2 mV/uA against 24.0 mV/uA expected from 0.24 R_T, window 198.0 mV with no copy current. Bench midcode at tt: 9.71 MHz/V. At ss_cold 6.05 MHz/V, below the 7.5 MHz/V limit, and at ff_hot no value (the run stopped), both on the pending list.
   * - R5
     - With 56 units at mid-code the gain span down is only 21.1%.
     - medium
     - 42 unit capacitors at mid-code with the parasitics counted.
     - Bench trim at every corner: gain span 26.6% at tt, 26.7% at ss_cold and 26.4% at ff_hot (the smaller of up and down).
   * - R6
     - The plan's model counted each loop delay once and missed the transistors by 1.4 to 2.9% at 0.9 V.
     - high
     - Not built yet. The model comes with its own part and carries both delays in each half-period.
     - The model bench and its 8.69 MHz test come with the model; the row stands on the pending list.
   * - R7
     - V_CM of 0.75 V over the whole range puts vinp above vdd, and VL at 0.25 V leaves T4C and T4 too little room at ff_hot.
     - medium
     - V_CM moves only at 0.5 V differential, and the string has 20 units with taps at 11/20 and 19/20.
     - Bench vcm at tt: 0.66% from 0.45 to 0.75 V. Bench linearity at tt (0.34% of full scale) prints 0.270 V on the T4C drain (the ramp) and 0.134 V on the T4 drain at the ramp minimum at 0.9 V. Both come from signoff sim runs one comparator change before the whole run, in which these benches stopped with 'timestep too small'.
   * - R8
     - The successive approximation has no defined result at either end of the code range, and a silent fout still raises done.
     - medium
     - Not built yet. The rule goes into the calibration logic when it is written.
     - The logic bench cases (7.0 and 13.0 MHz/V, silent fout) come with the logic; the rows stand on the pending list.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - S1
     - No bench runs the extracted core, so the calibrated and linearity rows could pass on schematics while drawn wiring adds 0.5 ns of loop delay at ss_cold (0.4% more calibration error).
     - high
     - Not built yet. The core is not drawn. When it is, a core subcircuit holds the drawn blocks, and the linearity and calibration benches and the model's block runs use its extracted netlist and fail without it.
     - Listed on the pending list under the drawn core.
   * - S2
     - With the ramp held at ground while en is low, the first edge at 0.05 V comes about 3.9 us after enable, against 2 us.
     - medium
     - While en is low the integrator ties the ramp to vpre, the 18/20 tap at 0.45 V, so the first threshold is 25 mV away.
     - Bench startup at 0.05 V and 0.5 V, printing both and the larger as t_valid_us: 1.27 us and 0.44 us at tt. The tt figures come from a signoff sim run one comparator change before the whole run. In the whole run the startup bench gave 2.29 us at ss_cold, over the 2 us limit, 1.12 us at ff_hot, and no value at tt.
