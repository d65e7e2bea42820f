Design review
=============

The plan of the channel was reviewed before design work by reviewers who had no part in it, and again later by reading the plan and the specification. Each finding below is a failing case that they worked through by hand. The table gives the fix as built and the run that covers it. Unless a row names another run, its figures come from the whole run of `.ci/run` on a fresh clone of commit c6d3742, with integrator, trim_array, comp and latch simulated from their extracted layout and the other blocks from their schematics.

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
     - Bench comp, fed by the bias block: tail V_DS 0.24 V at VH and 0.40 V at VL at tt (0.10 and 0.26 V at ss_cold), cell current at VH 72.6 uA at tt and 40.3 uA at ss_cold, comparator delay at 3.6 mV/ns 2.72, 3.41 and 2.27 ns (tt, ss_cold, ff_hot), at 0.2 mV/ns 4.69, 5.67 and 3.90 ns, wake-up 5.57, 7.50 and 4.83 ns. The loop delay to the cascode gate (3.09, 3.99 and 2.54 ns at VH) misses the plan's 0.7 ns, and the window compensation leaves 0.01, 0.33 and -0.03 ns of it (larger magnitude of VH and VL 0.108, 0.335 and 0.153 ns).
   * - R2
     - At ff_hot an off ramp cascode with V_GS = 0 leaks 0.5 to 0.75 uA, an input offset of 11 to 17 mV that calibration turns into 1.4 to 2.2% of slope error.
     - high
     - The integrator steers its current. Dump cascodes T3D and T4D take it in the other half-period, so T3 and T4 stay saturated and an off ramp cascode has its gate beyond its source. The ramp and dump cascodes of a side are equal, so the driver charge cancels.
     - Bench integrator_leakage, fed by the bias block: 0.83 nA (tt), 0.08 nA (ss_cold) and 26.0 nA (ff_hot) of off-state leakage on the ramp in total, against the 70 nA budget. The drawn integrator alone leaks 0.10, 0.002 and 19.8 nA (signoff/integrator.toml). The calibration bench comes with the calibration logic.
   * - R3
     - At ss_cold and 0.9 V node X1 is 30 mV below vdd. A strongly driven T_A1 in triode loses the upper attenuator loop's gain.
     - high
     - R1 to R4 are 100 kOhm or more, so the dividers carry at most 2.3 uA, and T_A1 and T_A2 are wide weak-inversion devices.
     - Bench stability at 0.05, 0.5 and 0.9 V, each margin the lowest of the three inputs: upper main and aux loops 62.0 and 61.1 degrees at tt, 70.6 and 60.8 at ss_cold, 58.9 and 52.6 at ff_hot. Lower loops 69.0 and 58.5, 70.7 and 64.9, 63.5 and 52.4 degrees. At ff with 1.08 V and 105 C the upper loops fall to 33.5 and 30.5 degrees at 0.9 V (doc/crossings.md, on 6034e0e with the core extracted), which stands on the pending list.
   * - R4
     - With R_S and C both 10% low the mid-code sensitivity rises 23.5%, and a 1:50 copy on the string over-corrects the delay.
     - high
     - The window copies are 1:21, set from the drawn comparator's loop delay so that the residual stays small at ss_cold, where the delay is longest (doc/failures/comp_drawn_delay_and_wake.md, and doc/attempts/comp_offset.md for the step from 1:22). The unit capacitor centres the typical mid-code sensitivity near 10 MHz/V, so both slow and fast corners keep room to the band.
     - Bench window_shrink: 24.2 mV/uA at tt against 24.0 mV/uA expected from 0.24 R_T, window 198.0 mV with no copy current (26.3 and 22.1 mV/uA at ss_cold and ff_hot). Bench midcode: 9.84, 8.09 and 11.88 MHz/V at tt, ss_cold and ff_hot, and 8.23 to 11.96 MHz/V at the crossings of doc/crossings.md (on 6034e0e, with 1:22 copies).
   * - R5
     - With 56 units at mid-code the gain span down is only 21.1%.
     - medium
     - 39 unit capacitors at mid-code (23 fixed and 16 switched), sized from C alone, which leaves out the loop delay (doc/attempts/trim_span.md).
     - Bench trim on the channel, whole run on cd7df93: 23.85, 23.80 and 23.71%, on the pending list.
   * - R6
     - The plan's model counted each loop delay once and missed the transistors by 1.4 to 2.9% at 0.9 V.
     - high
     - Not built yet. The model comes with its own part and carries both delays in each half-period.
     - The model bench and its 8.69 MHz test come with the model; the row stands on the pending list.
   * - R7
     - V_CM of 0.75 V over the whole range puts vinp above vdd, and VL at 0.25 V leaves T4C and T4 too little room at ff_hot.
     - medium
     - V_CM moves only at 0.5 V differential, and the string has 20 units with taps at 11/20 and 19/20.
     - Bench vcm: 0.66% change of frequency over V_CM 0.45 to 0.75 V at 0.5 V (tt). Bench linearity at 0.9 V, at the ramp minimum: T4C drain 0.280 V and T4 drain 0.162 V at ff_hot (0.281 and 0.096 V at tt, 0.282 and 0.044 V at ss_cold).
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
     - The core of integrator, trim_array, comp and latch is drawn, and the channel configuration simulates those four from their C-only extraction in every bench, so each row runs without the blocks' estimated wire loads. A run fails when a layout is missing. The calibration bench and the model's block runs come with the calibration part. The routes between drawn blocks are not drawn yet.
     - Whole run on c6d3742: linearity 0.44, 0.39 and 0.46% of full scale (tt, ss_cold, ff_hot), comp loop residual 0.33 ns at ss_cold against 0.30 ns on the schematic of d229cd0. The calibrated row is on the pending list.
   * - S2
     - With the ramp held at ground while en is low, the first edge at 0.05 V comes about 3.9 us after enable, against 2 us.
     - medium
     - While en is low the integrator ties the ramp to vpre, the 18/20 tap at 0.45 V, so the first threshold is 25 mV away.
     - Bench startup at 0.05, 0.5 and 0.9 V. First valid edge 1.69 us at tt (0.5 V), 3.80 us at ss_cold and 1.73 us at ff_hot (0.05 V). The row is missed at ss_cold through the converter's settling (C5), fails too at the other supply and temperature corners with slow transistors and at 1.08 V with fast ones (db54a39), and stands on the pending list.

Review of the first circuit
---------------------------

The first circuit was run at the three corners and read as netlists and waveforms. Each finding below has the fix as built and the run that shows where it stands now. Figures are from the whole run of `.ci/run` on c6d3742, with the core extracted, unless a run is named.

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
     - Bench midcode at ff_hot: 10.60 MHz at 0.9 V, 11.85 MHz/V. Bench vic_recovery, started with x1 at vdd: back within 1% of 0.9 V after 1.73 us at ff_hot, 3.18 us at tt and 6.99 us at ss_cold, so the state is left at every corner but slower than the 2 us we aim at, which stands on the pending list. One attempt, slew aids on both main loops, is recorded in doc/attempts/vic_recovery.md and was reverted.
   * - C2
     - At ss_cold the cascode-gate rail vcps left T3 in triode and the charging current was 33% low.
     - high
     - The driver rails vcps and vcns are regulated onto the converter's cascode lines vcp and vcn in the bias block.
     - Bench integrator_mirror, fed by the bias block: T3 within 0.15% of T1 at every corner and input. T4 is 1.84% (tt), 1.58% (ss_cold) and 4.17% (ff_hot) low at 0.05 V with the ramp at VL, over the 1% aim after three recorded attempts. Ramp slopes at 0.9 V up and down 3.533 and 3.526 mV/ns at tt, 2.973 and 2.957 at ss_cold.
   * - C3
     - At ff_hot and 0.05 V the main OTAs ran out of output swing (gp at 1.120 V) and the converter alone had 1.04% of full-scale nonlinearity.
     - high
     - Both main OTAs were rebuilt (ota_n as a folded cascode, ota_p with an output that reaches gn at low current).
     - Bench vic_offset on d229cd0: converter nonlinearity 0.006% (tt), 0.003% (ss_cold) and 0.049% (ff_hot) of full scale, offset 1.83, 0.96 and 3.29 mV. Bench linearity: 0.42%, 0.37% and 0.44% of full scale at tt, ss_cold and ff_hot, after the slew-boost detectors of ota_n were widened (doc/failures/linearity_ss_cold_loop_delay.md).
   * - C4
     - The comparator loop took 2.1 ns at tt and 4.3 ns at ss_cold, and ngspice stopped with 'timestep too small' inside comparator trips.
     - high
     - A new comparator of resistor-loaded PMOS stages with a balanced converter. The window copy ratio, 1:21, is set from the loop delay of the drawn comparator (1:29 on the schematic, 1:22 before the second stage pair grew for the offset row). The simulator's charge tolerance is 1e-16 C, below the charge swing of a comparator node, so the step control follows each trip.
     - Bench comp on the 3.6 mV/ns ramp: loop delay at VH 3.09, 3.99 and 2.54 ns (tt, ss_cold, ff_hot), residual after the compensation 0.108, 0.335 and 0.153 ns against 0.45 ns. The plan's 0.7 ns is missed after eight recorded cells. No bench stopped on 'timestep too small' in the runs at the three corners. Four mismatch samples failed their operating point with the default sparse solver, which the KLU solver mends (doc/failures/relative_tolerance_glitch.md).
   * - C5
     - At ss_cold the gain chain was released before the comparator bias settled, fout toggled three times, and the first valid edge came 2.29 us after enable.
     - medium
     - en low holds the latch in its charging state with comp_hi powered, a comparator is ready only once its bias diode carries current, and the converter loops are precharged to vinp while en is low.
     - Bench startup at 0.05, 0.5 and 0.9 V: first valid edge 1.69, 3.80 and 1.73 us at tt, ss_cold and ff_hot, set by 0.5 V at tt and by 0.05 V at the other two, from a record that reaches the settled output, so the row is missed at ss_cold. Bench vic_startup, each side's start taken as its last rise through 10% of its rise after en: T2 starts 47.2 ns before T1 at tt and 52.6 ns before at ff_hot, both at 0.9 V, and 89.8 ns after at ss_cold, so the order is not held. Three attempts are recorded in doc/attempts/vic_startup_order.md.
   * - C6
     - The upper attenuator loop had 35.6 degrees at ff_hot, hidden behind C1.
     - medium
     - Compensation retuned per side, with a slew boost bounded to a copy of the bias current.
     - Bench stability, every loop at 0.05, 0.5 and 0.9 V: lowest margins 62.0, 61.1, 69.0 and 58.5 degrees at tt (main_n, aux_n, main_p, aux_p), 70.6, 60.8, 70.7 and 64.9 at ss_cold, 58.9, 52.6, 63.5 and 52.4 at ff_hot.
   * - C7
     - The block benches took their bias from ideal sources and ran at tt only, so they missed C2 and C5.
     - medium
     - Every block bench is fed by the bias block and has a row of our own in the channel configuration, so the whole run takes it to every corner.
     - Rows comp_wake (5.60, 7.50, 4.83 ns), comp_loop_residual, integrator_leakage (0.83, 0.08, 26.0 nA), integrator_mirror, window_settle (0.79, 0.94, 0.65 us), vic_startup_settle, vic_startup_order and vic_recovery at tt, ss_cold and ff_hot.
   * - C8
     - A runt was counted as a period, an output that stopped still gave a frequency, a row was met with corners missing, equal time stamps failed, and a cut last line added an edge.
     - medium
     - Frequency counts only pulses at least as wide as setup plus hold of the kit's counting flip-flop, a record must hold edges to its end, a row needs every corner it names, equal stamps are accepted, a cut number fails, and the worst of a two-signed figure is its largest magnitude.
     - Known-answer tests in tests/test_post.py (runt, wide pulse, output that stops), tests/test_measure.py (equal stamps, cut line, time running back) and tests/test_results.py (missing corner, largest magnitude in both orders), run by pytest in CI.
   * - C9
     - Mismatch spread the mid-code slope by 8.8% and the converter offset by about 17 mV (one sigma), and four of twenty samples stopped.
     - high
     - A larger ota_n pair and load mirror for matching, and a comparator whose offset is divided by a preamplifier gain of 4.
     - Midcode mismatch run, 20 seeds at tt: every sample finishes, slope 9.59 to 10.09 MHz/V. Converter offset 2.86 mV one sigma (vic_offset_sigma, met), comparator offset 1.80 mV one sigma (comp_offset, met with the second stage pair at 3u/0.18u, doc/attempts/comp_offset.md). `make lowend` on c6d3742 with the core extracted: all 20 seeds oscillate at 0.05 V, 0.419 to 0.517 MHz.

Review of the drawn core
------------------------

The drawn core was reviewed once more by reading and by runs at the three corners. Two of its findings are built, below. The start sequence, the routes between the drawn blocks, the comparator pair, the crossings, the burst of edges at enable and the own layout checks are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Run and figure
   * - D1
     - At ss_cold the periods counted from 2 us after enable were still moving at the end of the linearity and midcode records, and no check said so.
     - high
     - The frequency decks start from the operating point, with en high and the latch and the ramp set by .ic. A frequency comes from the whole periods at the end of the record that lie within 0.1% of their mean, at least four over 0.5 us and half the record, and a record without them fails.
     - Whole run on cd7df93: at ss_cold midcode gives 8.19 MHz/V and an offset of -22.4 kHz, against 8.09 MHz/V and -12.2 kHz from the unsettled records of c6d3742, and the linearity error is a smooth bow of 0.41% of full scale. Known-answer tests with a start transient, a ring, a drift and a short tail in tests/test_measure.py.
   * - D3
     - The whole run cost about 20,500 CPU-seconds on the machine of the first timings and took 113 min on 8 cores of the current kind, against CI's 2 hours and the plan's 9,000 CPU-seconds.
     - high
     - Records from the operating point, as long as the settling proof needs. A 5 ns step at the low inputs stopped linearity at ss_cold (doc/failures/time_step_limit.md), so 1 ns stays.
     - Whole run on cd7df93: 95 min wall and 41,112 CPU-seconds on 8 cores, against 113 min and 51,768 CPU-seconds for e65fc76 on the same machine. The 9,000 CPU-seconds are missed and stand on the pending list.
