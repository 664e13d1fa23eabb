Design review
=============

The plan went through a design review before design work, from the requirements and the plan alone. A second reading of the plan and the specification added five cases, found by reading and not by simulation. Every fix below is in the plan. The last column names the test or run that covers each finding, or the part it waits for, which stays in signoff/pending until it is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Thin-oxide transmission gates reach 8.3 kohm near 0.9 V at ss, -20 C, 1.71 V, where every signal switch sits.
     - high
     - Thick-oxide nfet_g5v0d10v5 signal switches on boosted phases, PMOS-input amplifier biased at 0.5 V, split Cs so no DAC switch sits at vcm.
     - switches bench at every corner; converter bench at ss_cold
   * - 2
     - A single-set SC CMFB keeps Ccm/(Ccm+Cs) of its error each phase and leaves 450 to 720 mV after one reset from a rail.
     - high
     - Two sense sets a side, swapped every phase; benches start from .ic and check the output common mode before measuring.
     - cmfb bench from both rails at every corner (row cmfb_reset); common-mode check in every amplifier bench
   * - 3
     - Comparator offset moves the stage-1 transitions up to ±51 LSB, so a search around the nominal threshold finds no jump.
     - high
     - Test pin puts stage 1's bits on code[1:0]; the search bisects to each actual transition first.
     - trim search tests with offsets and gain errors of both signs; trim bench on ten samples (row trimmed_gain)
   * - 4
     - With equal 9.2 fF units the trim cannot be centred on code 8.
     - high
     - Cf's fixed part is Cs less one unit plus one 1 x 2 um MIM.
     - trim bench printing the chosen code; trim tests at both ends of the code range
   * - 5
     - A stage-1 jump error near 1 LSB at ss_hot gives a third harmonic near -64 dBc, below the SFDR row.
     - high
     - Jump error within 0.35 LSB at ss_hot: half-step trim residue, 0.3 mV settling, 72 dB DC gain; the model holds the typical code.
     - stage1_settle and stage1_loop at ss_hot; model bench (pending, not built yet)
   * - 6
     - The CPU budget did not close (trim samples of 27 to 36 min, CI of 80 to 100 min).
     - high
     - Trim bench on stage 1 with stage 2 as load, many conversions a transient; faults on short block rows.
     - each bench prints its CPU time; README gives the measured CI time
   * - 7
     - One-pole settling budget, and a residue read after the real sampling instant.
     - medium
     - Two-pole budget of about 100 MHz GBW at ss_hot; clkgen keeps at least 45 ns from p2 rising to p2e falling.
     - stage1_settle at every corner (row stage1_settling) with p2_to_p2e_ns printed; clkgen bench
   * - 8
     - A ladder drawing 0.2 to 0.3 mA drops 4 to 8 mV in the reference pins, so the on-chip Vref is 1.4 to 2.8% low.
     - high
     - res_high_po ladder of at least 60 kohm; the model takes the on-chip Vref.
     - refnet bench (vref_error_pct); converter bench at every corner
   * - 9
     - The level-shift capacitor charged from the live first-stage output starts each amplify phase from a history-dependent point.
     - medium
     - Level-shift capacitors charged between two biases in reset; first-stage outputs equalized.
     - stage1_settle with full-scale samples of alternating sign; a mismatch run of it is pending
   * - 10
     - Headroom was checked only at ss_cold.
     - medium
     - PMOS-input first stage and at least 100 mV of Vds - Vdsat on every device at every corner.
     - each loop bench prints vdsat_margin_mv
   * - 11
     - The amplifier's noise came from an undefined operating point.
     - high
     - ota subcircuit with its control and level-shift pins held at a settled transient's values for .noise.
     - model bench noise step (pending, not built yet)
   * - 12
     - A single code reads up to 0.5 LSB off the line, so the linearity budget could reach 1.85 LSB.
     - low
     - Levels at ideal code centres; the converter's own error is budgeted at 0.5 LSB at tt and 1.0 LSB at the corners.
     - converter bench (rows inl_typical, inl_corners); INL tests

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The phase in which clk_dig rises was undefined, so the logic could add bits of different samples, and a bench reading one settled code per held level would not see it.
     - high
     - clk_dig rises inside p2 and one alignment table serves clkgen, the logic and the model.
     - clkgen bench (clkdig_after_p2_ns, clkdig_before_p2e_ns, no row yet); both codes of every level judged by the converter bench (rows inl_typical, inl_corners)
   * - S2
     - Common-mode loop stability in the amplify phase was never shown.
     - medium
     - Each loop bench also measures the common-mode loop with the real load; pm_deg is the lower margin.
     - stage1_loop, stage2_loop, stage3_loop (pm_cm_deg)
   * - S3
     - The CMFB bench started with the control node at its bias, which hides the charge that a railed output leaves on it.
     - high
     - The bench holds the outputs at each rail for a whole phase with a sense set connected before releasing them.
     - cmfb bench (row cmfb_reset)
   * - S4
     - The start-up bench ramped the supply from 0 V, which can start the generator without its start-up circuit.
     - medium
     - A second run starts with the supply up and the generator in its zero state; the worse run is reported.
     - bias_startup bench (rows bias_start, bias_started)
   * - S5
     - Reading the residue at the real p2e fall, later than 45 ns, can pass a residue that misses at 45 ns.
     - high
     - The residue is read exactly 45 ns after p2 rises, and the p2e fall is checked separately to come no earlier.
     - stage1_settle (error_mv read at 45 ns, p2_to_p2e_ns printed); no row holds p2_to_p2e_ns yet (signoff/pending)

Review of the first converter
-----------------------------

The first transistor-level converter was reviewed from its netlists, benches, post-processing and the run folders of a whole sign-off run, with a few extra runs at corners that the lock does not hold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Capacitor arrays drawn with m alone share one mismatch draw, so each array moved by one unit's sigma and the untrimmed spread was overstated about six times.
     - high
     - Every MIM array (Cs, Cf, trim, CMFB sense, compensation and level-shift capacitors of every cell) passes mult equal to its unit count. The typical trim code is chosen again from the corrected samples.
     - trim bench on ten samples (rows trimmed_gain, trim_range); the mismatch run of one array in the design notes
   * - R2
     - classab_ratio read the directly driven NMOS, which a class-A stage also passes. The level-shifted PMOS reached only 1.22 to 1.41.
     - high
     - The figure is the smaller of the level-shifted pull-up PMOS and the pull-down NMOS, each on its slewing side, in both long phases.
     - stage1_settle at every corner (row stage1_class_ab)
   * - R3
     - The cascode gate bias, an IR drop on a poly resistor, puts the stage-1 cascodes in triode at ff, 1.89 V, 85 C.
     - high
     - Cascode gates track their devices' saturation voltage, with 100 mV of Vds - Vdsat on every amplifier device.
     - loop benches (vdsat_margin_mv); crossed-corner runs in doc/corners.md
   * - R4
     - The common-mode loop, acting through a mirror into the tail, crossed over at 175 to 220 MHz with 47.6 degrees at ss_cold.
     - high
     - The common-mode loop crosses over below the differential loop with at least 55 degrees, and its static error stays within a few millivolts.
     - stage1_loop, stage2_loop, stage3_loop (pm_deg is the lower margin); cmfb (row cmfb_reset)
   * - R5
     - The loop margin was interpolated across the widest tone gap, on a grid whose third-order products fall on tone bins.
     - medium
     - Tones every 10 to 15% up to twice the highest crossover, without harmonic relations, with a smaller injection.
     - the loop measurement's tone-spacing tests on recorded tone responses (halving the spacing moved the margin at tt by 0.05 deg); its check that the grid reaches twice the highest crossover
   * - R6
     - The whole CI took 98 minutes, two thirds of it in ten trim samples of 45 CPU-minutes.
     - high
     - The trim bench loads stage 1 with stage 2's sampling network and comparators only, and each bench prints its CPU time.
     - the README's CPU table and the CI time of each landing
   * - R7
     - A listed tool limitation on clocking, reference and switch figures was not one.
     - low
     - Those figures are the project's own rows in the sign-off configuration.
     - rows clock_*, vref_on_chip, ladder_current, switch_* at every corner
   * - R8
     - The sixteen-level linearity is resolved to one code, so errors below half a code are invisible.
     - low
     - None in the transistor bench. Linearity below a code is the model's to show.
     - rows model_agreement, sndr, sfdr (pending, the model is not built yet)
   * - R9
     - The converter bench starts with the boost supply charged, and no document states the wake-up time.
     - low
     - One recorded run at ss_cold from a discharged boost supply, with the wake-up time in the datasheet.
     - pending, waits for the datasheet
   * - R10
     - The residue compresses near full scale, so codes 2% from either end read one code toward mid-scale.
     - high
     - The cause was the comparator clock: the early-phase complements rose before the early phases fell, so the comparators' kickback was sampled by the next stage as a gain loss that added up at the ends. The complement drivers now follow the early phases. Each cell also keeps its gain over a residue of ±Vref, and the model is to take a third-order term.
     - converter bench at every corner (rows inl_typical, inl_corners); rows fullscale_gain_mdac1, fullscale_gain_mdac2 and fullscale_gain_mdac3 at every corner; rows model_agreement and sfdr (pending)
   * - R11
     - The drawn t0 trim group weighed about two units, so the gain rose at three code steps.
     - low
     - Trim tracks end at their last via, and the bridge unit sits nearest the axis.
     - rows trim_monotonic and trim_step_size
