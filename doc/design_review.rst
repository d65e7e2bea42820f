Design review
=============

The plan of the channel was reviewed before design work by reviewers who had no part in it, and again later by reading the plan and the specification. Each finding below is a failing case that they worked through by hand. The table gives the fix as built and the run that covers it. Every figure comes from the schematic. Unless a row names another run, its figures come from the whole run of `.ci/run` on a fresh clone of commit d229cd0.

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
     - Bench comp, fed by the bias block: tail V_DS 0.23 V at VH and 0.40 V at VL at tt (0.10 and 0.26 V at ss_cold), pair current 29.2 uA at tt and 15.4 uA at ss_cold, comparator delay at 3.6 mV/ns 1.92, 2.37 and 1.62 ns (tt, ss_cold, ff_hot), at 0.2 mV/ns 3.21, 4.00 and 2.58 ns, wake-up 11.3, 13.8 and 10.6 ns. The loop delay to the cascode gate (2.25, 2.89 and 1.87 ns at VH) misses the plan's 0.7 ns, and the window compensation leaves 0.09, 0.30 and 0.07 ns of it.
   * - R2
     - At ff_hot an off ramp cascode with V_GS = 0 leaks 0.5 to 0.75 uA, an input offset of 11 to 17 mV that calibration turns into 1.4 to 2.2% of slope error.
     - high
     - The integrator steers its current. Dump cascodes T3D and T4D take it in the other half-period, so T3 and T4 stay saturated and an off ramp cascode has its gate beyond its source. The ramp and dump cascodes of a side are equal, so the driver charge cancels.
     - Bench integrator_leakage, fed by the bias block: 0.98 nA (tt), 0.08 nA (ss_cold) and 25.7 nA (ff_hot) of off-state leakage on the ramp in total, against the 70 nA budget. The calibration bench comes with the calibration logic.
   * - R3
     - At ss_cold and 0.9 V node X1 is 30 mV below vdd. A strongly driven T_A1 in triode loses the upper attenuator loop's gain.
     - high
     - R1 to R4 are 100 kOhm or more, so the dividers carry at most 2.3 uA, and T_A1 and T_A2 are wide weak-inversion devices.
     - Bench stability at 0.05, 0.5 and 0.9 V, each margin the lowest of the three inputs: upper main and aux loops 62.0 and 61.1 degrees at tt, 70.6 and 60.8 at ss_cold, 58.9 and 52.6 at ff_hot. Lower loops 69.0 and 58.5, 70.7 and 64.9, 63.5 and 52.4 degrees. At ff with 1.08 V and 105 C the upper loops fall to 37.2 and 34.0 degrees at 0.9 V (doc/crossings.md, on b77fbe4), which stands on the pending list.
   * - R4
     - With R_S and C both 10% low the mid-code sensitivity rises 23.5%, and a 1:50 copy on the string over-corrects the delay.
     - high
     - The copy ratio N = 29 is set from the loop delay measured at tt, and the unit capacitor centres the typical mid-code sensitivity near 10 MHz/V, so both slow and fast corners keep room to the band.
     - Bench window_shrink: 24.2 mV/uA at tt against 24.0 mV/uA expected from 0.24 R_T, window 198.0 mV with no copy current (26.3 and 22.1 mV/uA at ss_cold and ff_hot). Bench midcode: 10.04, 8.27 and 12.15 MHz/V at tt, ss_cold and ff_hot, and 8.36 to 12.18 MHz/V at the crossings of doc/crossings.md.
   * - R5
     - With 56 units at mid-code the gain span down is only 21.1%.
     - medium
     - 39 unit capacitors at mid-code (23 fixed and 16 switched), sized with the ramp's parasitics counted.
     - Bench trim at every corner: gain span 26.69% at tt, 26.76% at ss_cold and 26.45% at ff_hot (the smaller of up and down).
   * - R6
     - The plan's model counted each loop delay once and missed the transistors by 1.4 to 2.9% at 0.9 V.
     - high
     - Not built yet. The model comes with its own part and carries both delays in each half-period.
     - The model bench and its 8.69 MHz test come with the model; the row stands on the pending list.
   * - R7
     - V_CM of 0.75 V over the whole range puts vinp above vdd, and VL at 0.25 V leaves T4C and T4 too little room at ff_hot.
     - medium
     - V_CM moves only at 0.5 V differential, and the string has 20 units with taps at 11/20 and 19/20.
     - Bench vcm: 0.66% change of frequency over V_CM 0.45 to 0.75 V at 0.5 V (tt). Bench linearity at 0.9 V, at the ramp minimum: T4C drain 0.279 V and T4 drain 0.200 V at ff_hot (0.279 and 0.090 V at tt).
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
     - Bench startup at 0.05, 0.5 and 0.9 V. First valid edge 1.77 us at tt, 3.79 us at ss_cold and 2.12 us at ff_hot, each set by 0.05 V. The row is missed at ss_cold and ff_hot through the converter's settling (C5) and stands on the pending list.

Review of the first circuit
---------------------------

The first circuit was run at the three corners and read as netlists and waveforms. Each finding below has the fix as built and the run that shows where it stands now. Figures are from the whole run of `.ci/run` on d229cd0 unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Run and figure
   * - C1
     - At ff_hot and 0.9 V the upper converter settled with x1 at vdd and I_d at 36.6 uA, and the channel ran at 31 MHz. The stability bench printed -180 degrees there.
     - high
     - ota_n is a folded cascode whose input pair works with its inputs at the rail and keeps its sign there. The stability bench now finds every crossover.
     - Bench midcode at ff_hot: 10.87 MHz at 0.9 V, 12.15 MHz/V. Bench vic_recovery, started with x1 at vdd: back within 1% of 0.9 V after 1.73 us at ff_hot, 3.18 us at tt and 6.99 us at ss_cold, so the state is left at every corner but slower than the 2 us we aim at, which stands on the pending list.
   * - C2
     - At ss_cold the cascode-gate rail vcps left T3 in triode and the charging current was 33% low.
     - high
     - The driver rails vcps and vcns are regulated onto the converter's cascode lines vcp and vcn in the bias block.
     - Bench integrator_mirror, fed by the bias block: T3 within 0.15% of T1 at every corner and input. T4 is 1.84% (tt), 1.58% (ss_cold) and 4.17% (ff_hot) low at 0.05 V with the ramp at VL, over the 1% aim after three recorded attempts. Ramp slopes at 0.9 V up and down 3.618 and 3.613 mV/ns at tt, 3.036 and 3.021 at ss_cold.
   * - C3
     - At ff_hot and 0.05 V the main OTAs ran out of output swing (gp at 1.120 V) and the converter alone had 1.04% of full-scale nonlinearity.
     - high
     - Both main OTAs were rebuilt (ota_n as a folded cascode, ota_p with an output that reaches gn at low current).
     - Bench vic_offset: converter nonlinearity 0.006% (tt), 0.003% (ss_cold) and 0.049% (ff_hot) of full scale, offset 1.83, 0.96 and 3.29 mV. Bench linearity: 0.36%, 0.55% and 0.36% of full scale at tt, ss_cold and ff_hot, after the slew-boost detectors of ota_n were widened (doc/failures/linearity_ss_cold_loop_delay.md).
   * - C4
     - The comparator loop took 2.1 ns at tt and 4.3 ns at ss_cold, and ngspice stopped with 'timestep too small' inside comparator trips.
     - high
     - A new comparator of resistor-loaded PMOS stages with a balanced converter. The window copy ratio N = 29 is set from the loop delay measured at tt. The simulator's charge tolerance is 1e-16 C, below the charge swing of a comparator node, so the step control follows each trip.
     - Bench comp on the 3.6 mV/ns ramp: loop delay at VH 2.25, 2.89 and 1.87 ns (tt, ss_cold, ff_hot), residual after the compensation 0.088, 0.296 and 0.069 ns against 0.45 ns. The plan's 0.7 ns is missed after eight recorded cells. No bench stopped on 'timestep too small' in the runs at the three corners. Four mismatch samples failed their operating point with the default sparse solver, which the KLU solver mends (doc/failures/relative_tolerance_glitch.md).
   * - C5
     - At ss_cold the gain chain was released before the comparator bias settled, fout toggled three times, and the first valid edge came 2.29 us after enable.
     - medium
     - en low holds the latch in its charging state with comp_hi powered, a comparator is ready only once its bias diode carries current, and the converter loops are precharged to vinp while en is low.
     - Bench startup at 0.05, 0.5 and 0.9 V: first valid edge 1.77, 3.79 and 2.12 us at tt, ss_cold and ff_hot, each set by 0.05 V, from a record that reaches the settled output, so the row is missed at ss_cold and ff_hot. Bench vic_startup: T2 reaches 10% of its current 57, 389 and 200 ns before T1 (tt, ss_cold, ff_hot), so the order is not yet held.
   * - C6
     - The upper attenuator loop had 35.6 degrees at ff_hot, hidden behind C1.
     - medium
     - Compensation retuned per side, with a slew boost bounded to a copy of the bias current.
     - Bench stability, every loop at 0.05, 0.5 and 0.9 V: lowest margins 62.0, 61.1, 69.0 and 58.5 degrees at tt (main_n, aux_n, main_p, aux_p), 70.6, 60.8, 70.7 and 64.9 at ss_cold, 58.9, 52.6, 63.5 and 52.4 at ff_hot.
   * - C7
     - The block benches took their bias from ideal sources and ran at tt only, so they missed C2 and C5.
     - medium
     - Every block bench is fed by the bias block and has a row of our own in the channel configuration, so the whole run takes it to every corner.
     - Rows comp_wake (11.3, 13.8, 10.6 ns), comp_loop_residual, integrator_leakage (0.98, 0.08, 25.7 nA), integrator_mirror, window_settle (0.79, 0.94, 0.65 us), vic_startup_settle, vic_startup_order and vic_recovery at tt, ss_cold and ff_hot.
   * - C8
     - A runt was counted as a period, an output that stopped still gave a frequency, a row was met with corners missing, equal time stamps failed, and a cut last line added an edge.
     - medium
     - Frequency counts only pulses at least as wide as setup plus hold of the kit's counting flip-flop, a record must hold edges to its end, a row needs every corner it names, equal stamps are accepted, a cut number fails, and the worst of a two-signed figure is its largest magnitude.
     - Known-answer tests in tests/test_post.py (runt, wide pulse, output that stops), tests/test_measure.py (equal stamps, cut line, time running back) and tests/test_results.py (missing corner, largest magnitude in both orders), run by pytest in CI.
   * - C9
     - Mismatch spread the mid-code slope by 8.8% and the converter offset by about 17 mV (one sigma), and four of twenty samples stopped.
     - high
     - A larger ota_n pair and load mirror for matching, and a comparator whose offset is divided by a preamplifier gain of 4.
     - Midcode mismatch run, 20 seeds at tt: every sample finishes, slope 9.81 to 10.40 MHz/V. Converter offset 2.86 mV one sigma (vic_offset_sigma, met), comparator offset 2.24 mV one sigma (comp_offset, missed). `make lowend` on d229cd0: all 20 seeds oscillate at 0.05 V, 0.427 to 0.512 MHz.
