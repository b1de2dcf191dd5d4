Design review
=============

The plan was read against the specification by reviewers who had no part in it, and every fault
below comes with a case that fails. The first table holds the faults of the first review, the
second those of a later reading of the plan. Each row gives the fix now in the design, or the
reason there is none, and the bench or run that shows it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A gain of -1 around a summing node at 0.35 V puts the tracked sampler output at 0.7 V minus
       the input, so near 0 V, where the NMOS output stage clips.
     - serious
     - A current sink of 0.45 V / R1 at each summing node lifts the tracked level to 0.45 V
       (first a sink resistor of 7/9 R1, with a noise gain of 3.3). The sinks are degenerated NMOS
       biased from a loop that holds VICM across a poly reference, so their current follows the
       sheet, and the noise gain is 2. The remaining 0.1 V step and the DAC's common-mode charge
       are cancelled by the level-shift capacitors.
     - sampler_track rows at every corner (tracked level 0.2 V to 0.7 V), then the density rows.
   * - DR2
     - The unity-gain reset phase has feedback factor 1, the largest load and the switch pole, and
       nothing measured its margin. Ringing there is frozen on X1.
     - serious
     - Every amplifier is compensated for 55 degrees in its reset phase with its real load and switch.
     - int1_loop, int2_loop and sampler_loop print pm_reset_deg at every corner (locked rows).
   * - DR3
     - Opamp noise is frozen on X twice a cycle and reaches integrator 1 scaled by C_X/Cs1. A
       .noise over 20 kHz alone reads 10 dB to 16 dB low.
     - serious
     - The budget folds each sampling configuration's noise, integrated to ten times its unity-gain
       frequency, scales it by (C_X/Cs1)^2, adds the phases and divides by 128. Cc is chosen from it.
     - scripts/budget.py and its tests (a resistor-only track stage worked by hand). The model's
       per-phase .noise runs are not built yet and are listed as pending.
   * - DR4
     - Common-mode feedback of 0.5 pF a side corrects only 1/9 of the error a cycle and misses the
       2 us start-up row.
     - lesser
     - 0.6 pF from each output to each X1 (1.2 pF a side), so the common mode recovers by 4/5.2 a cycle.
     - cm_startup at every corner.
   * - DR5
     - The sampler's reset switch sits across R2, so its resistance is a gain error.
     - lesser
     - The switch (nfet_01v8_lvt, 48 um) reads 33 ohm at tt and 50 ohm at ss, 0 C, 1.3 V, below
       0.5% of R2. R2 is drawn 1.0% longer than R1, which returns the 100 ohm source, the switch,
       the amplifier's finite gain and the feedback capacitor's tail, centred over the corners.
     - sampler_track prints the charge gain at +/-0.8 FS at every corner (rows 0.995 to 1.005).
   * - DR6
     - With both Ci cleared the comparator sees exactly zero, and silent devices can leave it balanced.
     - lesser
     - Reset holds the comparator's latch and forces its SR latch to D = 1 until the next phi1, and
       holds L2 at 0. The integrators are released in the gap after phi1. The model starts from
       the same state (y[-1] = -1, y[0] = +1).
     - modulator prints D and DB at the first phi1 after release and counts undecided samples.
   * - DR7
     - At 0.85 FS to 0.9 FS the loop diverges, integrator 2 leaves its range and its node B falls
       to -0.055 V.
     - lesser
     - The datasheet states the largest stable input.
     - Model runs at 0.85 FS to 0.95 FS and an overload burst, a make target outside CI; not built yet.
   * - DR8
     - A regular nfet at X keeps 0.19 V of overdrive at ss, 0 C, 1.3 V.
     - lesser
     - Every switch at X is nfet_01v8_lvt, and its resistance sits inside the loop benches.
     - The loop benches at ss_cold.
   * - DR9
     - The density budget was added in the wrong units.
     - lesser
     - The budget is kept in counts of 1/128. The window is left at +0.012 FS or -0.024 FS of
       effective input error (scripts/budget.py).
     - The density rows and int1_offset.
   * - DR10
     - The sampler is not auto-zeroed, so 1% of resistor mismatch is 3.5 mV of offset.
     - lesser
     - The resistors (970 um2 each), the input pair (192 um2 a device) and the degenerated mirror
       are sized for it, with the noise gain at 2: 8 samples read up to 4.66 mV, 30 samples up to
       5.34 mV (one over 5 mV).
     - int1_offset with its 8 mismatch samples.
   * - DR11
     - Integrator 1's real output steps reach 0.35 V and the node-B switch kicks X.
     - lesser
     - 15 ns of slewing is kept in the settling budget.
     - int1_step at 350 mV, run once outside sign-off (make step350). At ss_cold it settled to
       0.2 mV in 82 ns, against 36 ns for the 200 mV row.
   * - DR12
     - The CPU estimate for the whole-circuit transient was a guess.
     - lesser
     - 25.5 cycles took 53 s of one thread at ss_cold, so the whole 261.5 cycles take about
       9 minutes there. With Gear integration (R5) the whole run takes 605 s there, and the
       bench's limit is 30 minutes for a loaded machine.
     - The timing is recorded beside the modulator bench.
   * - DR13
     - Plan text: the newest-decision slip, the one-count difference, the loop benches' operating
       point and the missing MIM bottom plate.
     - lesser
     - All four are in the design. The loop benches take their operating point from the 0.7 V input,
       and the schematics carry bottom-plate estimates.
     - The logic and modulator benches (decision order) and the loop benches.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - The start-up bench passes when the common-mode feedback never starts, since an output stuck
       at a rail is also constant. With RST_N low the feedback is never exercised.
     - serious
     - cm_startup keeps RST_N high and times the entry of both integrators' common mode into
       0.45 V +/-50 mV for good. It fails when the window is never reached.
     - cm_startup at every corner.
   * - R2.2
     - The noise method divides the sampler's flicker noise by the oversampling ratio, although it
       is already in band and integrator 1 does not cancel it (gain 3.28 in track, 1 in reset).
     - serious
     - The budget folds only white noise and adds the sampler's 1/f noise over the band with a gain
       of 2.28, unfolded.
     - scripts/budget.py (sampler flicker line) and its test. The model's noise figure is pending.
   * - R2.3
     - VICM from a supply divider or from IBIAS and a resistor moves the sampler's tracked level
       by 3.3 times its error, out of range at 1.3 V and 1.5 V.
     - serious
     - VICM is 0.35 VREF from a ratio of matched poly units on the bench reference.
     - bias bench; sampler_track at ss_cold (1.3 V) and ff_hot (1.5 V).
   * - R2.4
     - Nothing on transistors catches integrator 1 taking the newest decision when L2 closes late.
     - serious
     - The modulator bench compares the DAC that integrator 1 applies in every phi2 with the
       decision of the cycle before, at every corner.
     - modulator prints dac_order_errors (row of the project's own, at most 0).

Review of the first cut
-----------------------

The first cut on transistors was read again before integrator 1 was drawn, because its sizes
freeze once it is drawn. The figures name their runs, and the run folders are those that
``signoff sim`` writes.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - int1_offset reads up to 17.0 mV over its 8 samples against 5 mV. The sampler amplifier's
       pair and mirror, and the 0.35 V across R1, reach the input through the noise gain of 3.3.
     - serious
     - Fixed: degenerated current sinks in place of the sink resistors (noise gain 2), with a sink
       bias that settles within the supply ramp, a 192 um2 pair, a degenerated mirror and larger
       resistors. int1_offset reads 0.35 mV to 4.66 mV over its 8 samples.
     - int1_offset (8 samples at tt); ``make offset30``, 30 samples, 0.12 mV to 5.34 mV, in
       Input-referred offset over mismatch; cm_startup at every corner.
   * - F2
     - The noise margin was arithmetic only, 76.2 dB against 76 dB.
     - serious
     - The noise bench runs per-phase .noise of the sampler and both integrators, loaded as in the
       circuit, and folds them as the plan says. It reads 102.6 uVrms and 70.7 dB at tt (69.6 dB
       at ff_hot), far under the row, because the amplifiers' mirrors add as much noise as their pairs. Three attempts
       (Design failures) reached 71.8 dB. The row stays pending, out of reach within 1.2 mW.
     - noise bench, dr_estimate row at every corner (.noise estimates), and its tests of the folding
       on a resistor-only stage.
   * - F3
     - Settling is slowest at ss, 1.3 V, 70 C, and CI measured only ss, 1.3 V, 0 C.
     - serious
     - A row of our own, int1_settling_extracted_hot, holds the extracted step at ss_cold moved to
       70 C to 80 ns. The extracted step settles in 59.2 ns at ss_cold and 67.8 ns at 70 C. The
       crossings gave 67.8 ns at ss, 1.3 V, 70 C and 74.6 ns at ff, 1.5 V, 70 C with high R and C,
       both on the extracted integrator, and 74.0 ns and 79.2 ns behind the sampler with current
       sinks, whose track is slower there.
     - int1_core configuration, int1_settling_extracted and int1_settling_extracted_hot; Crossings of
       the ranges.
   * - F4
     - Thin margins on met rows: sampler gain 61.5 dB at ff_hot (60.6 dB with the current sinks),
       integrator 2's reset-phase margin 58.0 degrees at ff_hot (61.7 degrees since its Miller
       capacitor went to 0.75 pF), phi1-to-phi2 gap 3.41 ns at ff_hot.
     - lesser
     - None kept. Delay inverters at L = 1.65 gave a 3.97 ns gap at ff_hot, and the whole
       modulator then took wrong DAC decisions there. That was the simulator's trapezoidal
       ringing (R5 below), and both lengths now work, so the inverters stay at L = 1.5 and 3.41 ns. The gain and margin rows were left as they are. The crossings show
       integrator 2's reset-phase margin at 54.98 degrees at ss, 0 C, 1.3 V with low R and C, just
       under 55, and this case was listed there; it reads 58.75 degrees since integrator 2's Miller
       capacitor went to 0.75 pF.
     - clkgen, sampler_loop and int2_loop at every corner; Crossings of the ranges.
   * - F5
     - The comparator and the clock generator gave almost no reason for their sizes.
     - lesser
     - Short reasons now sit beside their devices.
     - Reading circuits/comparator.spice and circuits/clkgen.spice.

Review of the model and the logic
---------------------------------

The same reading was made of the real-number model, its characterisation, the SystemVerilog
logic and its flow once they ran.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 36 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - M1
     - With the modulator deck's 1 ns largest time step, ngspice resolves some comparator
       decisions wrongly for inputs up to tens of mV (5 of 30 at ff_hot in a 30-cycle loop, up
       to 41 mV). Time points every 50 ps through each strobe remove them.
     - lesser
     - The characterisation's comparator deck takes 50 ps steps through every strobe, and its
       loop decks read each DAC's decision from the control lines, so a slip there does not bend
       a fit. The whole-modulator deck keeps 1 ns, because the finer steps make it about three times longer, so its bit
       pattern, and the agreement bench's bits_differ, carry such slips. Its density is judged
       and met.
     - model bench at every corner; agreement bench, density_gap row.
   * - M2
     - SFDR read from a 65536-sample record with noise picks a noise bin, not a spur (76.4 dB
       to 79.5 dB over three seeds at tt, where the spurs lie 93.3 dB down).
     - lesser
     - sfdr_db is read from the same run with its noise samples off, and the noisy figure is
       printed beside it as sfdr_with_noise_db.
     - model bench, sfdr row; the planted sampler fault, which must fail it.
   * - M3
     - DAC2 applies the previous decision for the latch's gate-to-output delay after PH1 rises,
       until L2 follows D. This holds for the kit-cell netlist and the RTL alike.
     - lesser
     - None. The glitch lasts well under 1 ns of a 90 ns phase and integrator 2 settles after it;
       the transistor benches read the DAC in mid-phase.
     - logic bench (transistors) and logic_bench (RTL), decision order in each phase.
   * - M4
     - L2 maps to a plain latch with a gated enable and an AND on D in the flow, not to the
       resettable latch of the kit-cell netlist, because Yosys infers no latch with reset.
     - lesser
     - None. It behaves the same, and the flow times the gating check, which passes.
     - flow bench, slack at the slow and fast corners.
   * - M5
     - The flow's constraints take the model clock's 5 ns gap between PH1 falling and PH2 rising,
       and RSTI falls about 4.0 ns after PH1 falls at the slow Liberty corner (ss, -40 C, 1.28 V),
       which leaves 0.97 ns. The clock generator's gap is 6.2 ns at ss_cold but 3.4 ns at ff_hot,
       where RSTI falls after 0.7 ns. With a flat 3 ns gap the slow slack would be negative.
     - lesser
     - The slack report now times each Liberty corner at the clock generator's gap for the
       matching transistor corner (R7 below).
     - flow bench, slack_slow_ns.
   * - M6
     - The model leaves out two reset-phase effects. Integrator 2's own reset residue reaches
       nothing in its equations, and a stage whose output has not settled back to its reset level
       by the end of reset leaves its X node off by that residue, where its Cs samples.
     - lesser
     - None yet. The reset residues that the characterisation reads in the sign-off run are below
       1e-4 of the step at every corner and node, except integrator 2's at 0.05 FS and 0.1 FS at
       ff_hot (2.1e-4 and -1.4e-4), so the terms would be of the order of the fits' scatter.
       Listed here.
     - model bench, int1_residue_reset and int2_residue_reset printed at every corner.

Review of the sign-off run
--------------------------

The sign-off run of the whole design was read once more as a designer would read it. R3, R4, R5
and R7 are repairs. R1, R2, R6 and R8 concern the front end's noise and offset, which the plan in
Noise, as built and as planned now (architecture) takes up, and NR1 to NR5 are the faults that a
review of that plan found in it, each fixed in the plan and held by a row that exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 36 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - In the .noise spectra of the sign-off run, the NMOS mirror loads M3 and M4 give 45% to 48%
       of the frozen noise of the sampler in track and of integrator 1 in both phases, 2.5 times
       the input pair's share. They sit in weak inversion near 0.5 V with about twice the pair's gm.
     - serious
     - The sampler's half is fixed: its loads are degenerated, its Miller capacitor is 2.2 pF
       and its noise gain 2, so its mirror gives 20% of its track sample and the sampler 37.1 uV
       at ff_hot (60.1 uV before). Integrator 1's is not: the plan lowers its loads' noise per
       microamp within the ff_hot headroom and moves Cs1 toward 2 pF.
     - noise bench (noise_uvrms, dr_estimate) at every corner; the model's sndr and dr rows.
   * - R2
     - A load with twice the pair's gm refers its own threshold mismatch to the input at twice
       its size, and the sampler's noise gain of 3.3 multiplies its amplifier's offset by 2.3.
     - serious
     - The sampler's half: fixed with current sinks (noise gain 2) and degenerated mirror loads;
       int1_offset reads 4.66 mV at the worst of 8. Integrator 1's mirror cancels in its reset.
     - int1_offset (8 samples) and cm_startup.
   * - R3
     - ``make modulator`` in a new clone stops with "there is no file
       build/layout/int1_core.gds", because it simulates integrator 1's layout without drawing it.
     - serious
     - ``make modulator`` draws integrator 1 first, as do the longer runs on the same configuration.
     - ``make modulator`` and ``make test`` in a new clone with an empty HOME (.ci/run).
   * - R4
     - int1_core's two settling rows stood pending with 'tool:' reasons, but signoff holds a row
       on extracted netlists only when every block of its bench is drawn, and the step bench
       ran the whole chain.
     - serious
     - The analog configuration's step bench holds integrator 1 alone. Its sampling capacitors
       are driven through 400 Ohm (the sampler's output impedance in reset near integrator 1's
       18 MHz crossover), its outputs carry integrator 2's sampling units, and the phases, DAC
       controls, RSTI and VICM come from sources with 1 ns edges. VBP comes from a kit PMOS diode
       fed by 10 uA. The whole-chain step stays in the models configuration.
     - ``signoff run signoff/int1_core.toml`` (int1_settling_extracted and
       int1_settling_extracted_hot on the extracted netlist).
   * - R5
     - The reset-release flip-flop dropped its output as PH1B fell in some cycles at ff_hot with
       a 3.97 ns gap, which cleared both integrators for a cycle. Integrator 1's DAC applied +1 in
       the release cycle at ff, 1.5 V, 70 C with high R and C. Neither cause was traced, and the
       gap went back to the length at which the fault did not show.
     - serious
     - Traced to the trapezoidal rule at 1 ns steps, which took one 0.36 ns step across the whole
       clock edge inside the cell and landed the slave node on the wrong side (Design failures).
       Every deck that runs the logic at 1 ns steps uses Gear integration. A reset-release bench
       runs the clock generator, comparator and logic at 0.2 ns steps and counts the cycles in
       which RSTI or L2 moves when it must not.
     - reset_release row at every corner; the crossings and the delay inverters at L = 1.65
       (``make gap165``), both in Reset release.
   * - R6
     - The model's SNDR moves with the noise seed. With 102.6 uV of noise the ideal loop reads
       64.4, 65.6 and 64.0 dB at -6 dBFS for seeds 1, 2 and 3, so 1 dB of margin on sndr or dr
       is inside the spread.
     - lesser
     - The plan aims at 45 uV (about 78 dB at tt) rather than 48 uV. ``make seeds`` runs the model
       at ff_hot with seeds 1, 2 and 3 and records the spread in Model noise seeds.
     - model bench, sndr and dr rows.
   * - R7
     - The flow's constraints took a 5 ns gap, while the clock generator gives 3.4 ns at ff_hot,
       so the slack rows did not judge real timing.
     - lesser
     - The flow works at the 3 ns minimum gap, and the slack report times each Liberty corner at
       the clock generator's gap for the matching transistor corner, 6.2 ns for the slow one
       (ss_cold) and 3.4 ns for the fast one (ff_hot). With 3 ns at both corners the flow bench read
       -1.04 ns at the slow corner (a run while designing),
       because RSTI falls about 4 ns after PH1 at ss, -40 C, 1.28 V into the generous 0.34 pF
       load, and no die has that logic with the fast corner's gap.
     - flow bench, slack_slow_ns and slack_fast_ns.
   * - R8
     - Integrator 2's reset-phase margin reads 54.98 degrees at ss, 1.3 V, 0 C with low R and C.
     - lesser
     - Fixed with integrator 2's Miller capacitor at 0.75 pF, which came with its doubled
       common-mode capacitors: 58.7 degrees there, 61.7 degrees at ff_hot.
     - int2_loop at the crossings (Crossings of the ranges).
   * - NR1
     - Headroom. A first-stage load at a quarter of today's gm spends about 0.25 V more at the
       first stage's output, and at ff_hot the pair has 0.26 V of Vds in all, so the gain rows
       fall below 60 dB (the 14 um by 4 um sampler mirror already showed it).
     - serious
     - The plan budgets a load near the pair's own noise, names the pair's gm/Id and the voltage
       plan as levers, and asks for the X switches' overdrive and the tails' Vds at ss_cold if
       the voltage plan moves.
     - int1_gain, sampler_gain and int2_gain at ff_hot and at ff_hot_lowv.
   * - NR2
     - Charge balance. With Cs1 = 2 pF, Cdac1 = 1 pF and the level shift left at 0.27 pF the
       common-mode charge settles O1 near 0.33 V and O2 near 0.24 V, and scaling CL with Cs1
       takes node B to -0.10 V.
     - serious
     - CL is sized from Ccm (VOCM - VICM) = Cs1 (0.1 V) + CL VREF - Cdac1 VREF / 2.
     - cm_settled, cm_startup and the density rows.
   * - NR3
     - Start-up. With Ci1 at 8 pF and Ccm unchanged each cycle leaves 0.87 of the common-mode
       error, so cm_startup takes about 2.7 us at tt.
     - serious
     - Ccm grows with Ci1 (about 0.3 of it), or the correction moves off X with its own
       start-up run.
     - cm_startup at every corner.
   * - NR4
     - Reset-phase margin. In reset Cs1 and Cdac1 add 1.5 pF to integrator 1's load, and
       int1_pm_reset (61.1 degrees at ff_hot) would fall toward 25 to 45 degrees.
     - serious
     - Integrator 1's second stage is sized for the new reset load, about 130 uA a half.
     - int1_pm_reset at every corner.
   * - NR5
     - Power. The plan took 40 uA from the comparator, whose switched tail averages under
       1 uA, and its current table did not add up.
     - lesser
     - The comparator credit is dropped, the spending moves to integrator 1's second stage, and
       the plan states about 1.17 mW against 1.2 mW.
     - power at tt.
   * - R9
     - Integrator 1's reset sample is mostly noise above its crossover. With the common-mode
       capacitors off X the reset loop keeps a gain of 0.45 at 100 MHz, and 88% of the 258 uV
       frozen sample lies above 30 MHz.
     - serious
     - In the redesign the Miller capacitor at 2.7 pF and Rz at 0.75 kOhm bring the reset
       crossover to about 15 MHz, and the common-mode capacitors are shorted to their outputs in
       reset. Integrator 1 reads 45.5 uV at ff_hot on its redrawn layout (Front-end redesign for
       noise and offset). Not in the circuits yet.
     - noise bench (above_fu_int1_reset_pct, int1_uvrms) with int1_pm_reset, int1_step and the
       int1_core configuration's settling rows.
   * - R10
     - The noise bench counted only capacitors wired to X, so common-mode capacitors behind
       switches closed in integration were left out of C_X and integrator 1 read about 15% low.
     - serious
     - C_X is the island that X forms through the switches closed in each phase, stopping at
       fixed nets and at the amplifier's output, less Ci1 (the capacitors from the output to a
       plate whose switches all lead back to X). On a copy with the capacitors behind switches
       the old walk read 66.4 uV and the new one 79.4 uV, the figure with them wired to X.
     - tests/test_noise_bench.py (known C_X in both phases, a gate the deck does not hold) and the
       noise bench at every corner, which also prints each frozen sample's device-class shares.
   * - R11
     - Bounds: with no common-mode capacitors integrator 1 reads 60.6 uV against 61.6 uV, so an
       active common-mode loop buys nothing by itself. Extra Miller capacitance switched in for
       reset moved the reset sample under 5%, and the sampler's Rz moved nothing.
     - lesser
     - None needed. The redesign spends on the Miller capacitor in both phases instead.
     - noise bench.
   * - NR6
     - A passive common-mode correction on plate B draws differential charge in proportion to
       u1, and a 21% leak gives 63.8 dB SQNR on the ideal loop.
     - serious
     - The common-mode capacitors join X only while integrating, where XP = XN. Held at VICM in
       reset they pulled VICM down by about 0.1 V (Design failures), so they are shorted to their
       own outputs instead.
     - cm_startup, cm_settled, the density rows and the noise bench.
   * - NR7
     - The sampler slews once Cs1 and its Miller capacitor grow and its current falls, and a
       level-dependent track error is distortion.
     - serious
     - Shown on a copy: the sampler with sink resistors into 2 pF gave a sampler cubic of 0.0027
       and an SFDR of 73 dB at ff_hot. The built sampler with current sinks (80 uA, 2.2 pF) rang in
       track against its larger pair's gate and read a cubic of -0.0053 into 1 pF; 0.5 pF across R2
       took it to -0.0006 and the SFDR to 85.2 dB at ff_hot. Into 2 pF it is not run yet.
     - sampler_track at +/-0.8 FS, the model's sfdr and sndr rows, int1_step.
   * - NR8
     - Degeneration under the low-voltage mirror has about 0.15 V, under 1 dB on integrator 1.
     - lesser
     - No degeneration. The mirror's loads run at a higher overdrive instead (3.9 um by 2 um),
       limited by D2 at ff_hot, where the gain falls to 61.8 dB at 2.65 um.
     - int1_gain and sampler_gain at ff_hot and ff_hot_lowv.
   * - NR9
     - The low-voltage mirror's regular nfet loads raise the sampler's flicker, which no reset
       cancels.
     - lesser
     - The low-voltage mirror goes into integrator 1 only. The built sampler keeps lvt loads
       (56 um2 over 0.05 V of degeneration) with the noise gain at 2: the flicker term reads
       4.7 uV at ff_hot.
     - the noise bench's flicker term and int1_offset.
   * - NR10
     - The sampler's charge gain at the crossings with high R and C reads 1.0117 at ff, 1.5 V,
       70 C and 1.0065 at ss, 1.3 V, 70 C, over the 1.005 row, while the sign-off corners read
       0.9967 to 1.0034. The static gain there is 0.9986 (a DC sweep), so the excess is the
       track's dynamics: without the feedback capacitor the same crossing reads 0.984, with
       0.3 pF 1.013, with 0.5 pF 1.010 (the model's sampler curve).
     - serious
     - Not fixed. The track loop, the summing node's pole and the feedback capacitor's zero move
       apart with R and C and with the devices, and the crossings are outside sign-off. A track
       loop whose damping does not rest on CF R2 matching the summing node's pole is the fix
       to look for, together with the 2 pF load of integrator 1's redesign.
     - sampler_track at the crossings (Crossings of the ranges).
   * - R12
     - At ff, 70 C under mismatch the comparator's D changed state 30 ns after a decision, and the
       modulator stopped converting.
     - serious
     - Fixed: inverter-driven feet hold the rail latch statically until the precharge.
     - comparator_hold, 8 samples at each corner.
   * - R13
     - With IBIAS or VREF ramping alongside a 1 us supply ramp, the common mode settled later
       than 2 us.
     - lesser
     - Not changed: IBIAS and VREF present before VDD is an operating condition.
     - cm_startup, both present.
