Design review table
===================

The design of the potentiometer and the ADC reference ladder was read by reviewers who had only the requirements and the design description. Each finding below gives the failing case, the fix that the design carries and the test or run that covers it. Where the covering part is not built yet, its row stands in signoff/pending and the table names that row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 40

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 1
     - The R_HL row read a figure that no bench printed, so every linearity run would give no value.
     - serious
     - The linearity bench prints ``rhl_ohm`` once per code, and the mismatch rows run the same bench under ``samples = 30``.
     - The first signoff run of the block, whose ``spec:rhl`` item must show a value. The block and its bench are not built yet (``dpp:spec:rhl``).
   * - 2
     - Under a planted layout fault a deck can probe only nets labelled in the top cell, so the R_W faults would void every run instead of failing the row.
     - serious
     - The wiper-stage tap nets are labelled on metal in the top cell (tap0 to tap15 for b44), and the benches probe those names.
     - The two ``spec:rw`` fault entries and the own layout rule's tests. Not built yet (``luatap:fault:quarter_wiper_switch``, ``luatap:fault:bulks_to_rails``, ``luatap:layout:dummies_guard_ring``).
   * - 3
     - R_WL and R_HW measured from W with the third terminal open sum to R_HL + 2 R_W, which leaves a 31 Ohm residue at code 128.
     - serious
     - R_WL and R_HW are the two string parts at the code's own operating point with W unloaded, so their sum equals R_HL exactly.
     - The invariant test on the model and on an ngspice sweep. Not written yet (``luatap:test:rwl_rhw_sum``).
   * - 4
     - At the 127 to 128 carry 255 units change sides. A single 5.73 um device (0.89 % sigma) gives 0.14 LSB of DNL sigma, which fails the 30-sample DNL row for a few seed sets in a hundred.
     - serious
     - The unit is two res_high_po devices of 5.73 um in parallel, sized by the tool to sigma_u at most 0.6 % from the kit's body and head coefficients. The sizer picks the fewest devices first and the smallest footprint second.
     - ``tests/test_unit.py::test_sigma_u_matches_mismatch_run`` (30 seeded ngspice samples of one unit at tt against the predicted sigma_u) and ``test_unit_choice_just_inside_and_past_the_limit``. The carry-sigma comparison with the block's 30 samples comes with the block (``dpp:spec:dnl_mc``).
   * - 5
     - Off-state bulk ties placed inside the switched wells forward-bias their sources, so the wells float to 0.52 V and 2.09 V, R_on rises to 150 Ohm and each closed switch draws tens of uA from VCC.
     - serious
     - The GND tie sits in the grounded substrate and the VCC tie in a separate VCC n-well, each reaching the switched well's tap only through its drain. The switch width is fixed from the characterisation with every tie in place.
     - The switch bench (``ron_max_ohm``) on the extracted switch under ``signoff run``, ``tests/test_layout_switch.py`` on the tie placement, and the ``iq`` row of the block (``dpp:spec:iq``, not built yet).
   * - 6
     - The locked rows and faults imply about 120 core-minutes of sweeps, which does not fit 60 minutes on 2 cores.
     - serious
     - One ``.dc`` sweep of a code source per run with R_W in the same run, trip points by bisection, wide fingers (24 um) to keep the instance count low, and a table of runs and seconds corrected by the first extracted runs.
     - The timed extracted switch run in doc/timing.rst. The block's linearity run is timed when the block is extracted (``luatap:extract:model_vs_extracted``).
   * - 7
     - Plain true and complement drive closes both shunts of a pair for an inverter delay, and at the 127 to 128 step all eight close at once.
     - minor
     - The decoder drives every shunt pair from non-overlapping phases with the opening edge first. The switch keeps separate bulk-tie ports (OFF, OFFB), which the block wires to the gate phases (finding 14).
     - The decoder drives each shunt pair from non-overlapping phases with the opening edge first (doc/cells.rst). ``make decoder`` measures the gap with the decoder driving the b44 string at 20 conditions (least 2.76 ns at ff_res_low, -40 C, 5.5 V), and ``tests/test_decoder.py::test_planted_overlap_is_caught`` plants plain complement drive, which must give a negative gap. The glitch bench of the block at ff and 5.5 V comes with the block.
   * - 8
     - The binary-weighted string is 255 R0 long, so FSE fails by construction and the ranking would judge BW on a missing unit.
     - minor
     - One fixed R0 sits between the upper chain and H.
     - ``tests/test_arch.py::test_ideal_binary_weighted_string_is_256_units_and_the_last_code_sits_one_lsb_below_h``: with every closed shunt a short, 256 of the string's 511 units are active at every code, code of them below the junction; the model with 1 mOhm shunts puts code 255 one LSB below H within 1e-4 LSB.
   * - 9
     - At ss and -40 C the lowest ladder threshold (0.65 V) puts an nfet_01v8 input pair in weak inversion.
     - note
     - The comparator sizing must show the k = 1 comparator deciding at ss_cold, or the input stage changes.
     - The comparator issue (``luatap:ladder:comparator``).

Cases from the second review
----------------------------

These cases were found by reading the design description and the specification. Both concern the ADC ladder, which is not built yet. Each was checked with the shortest study that shows it, on ideal elements, and both held. The rule of each is written into the description of its pending row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Case
     - Severity
     - Rule for the part to come
     - Covered by
   * - 10
     - The tap error is defined after one firing from a settled ladder. With 5 kOhm units and 1 pF taps the slowest time constant (about 130 ns) exceeds the 100 ns clock, so at a continuous 10 MS/s the residues add up. The middle tap is 3.9 mV off after one firing but 7.5 mV (0.15 LSB) off at every decision in steady state, against a 0.1 LSB row. A larger tap capacitor widens the gap.
     - serious
     - The kickback bench and the prediction run at 10 MS/s with both the firing and the reset charge until the tap error repeats from cycle to cycle, and the worst tap at a decision is reported from there.
     - The study doc/studies/ladder_kickback_periodic.sp (ngspice, ideal 5 kOhm units and 1 pF taps, 15 fC out at each decision and back at reset) gives 3.9 mV at tap 8 after one firing and 7.5 mV in steady state. The rows ``adc_ladder:spec:tap_error`` and ``luatap:ladder:kickback_prediction`` in signoff/pending carry the rule.
   * - 11
     - Threshold DNL has no mismatch row. With a 7 mV offset sigma the spacing of adjacent trip points has 9.9 mV sigma, so 25 mV is only 2.5 sigma, and about one converter in seven exceeds 0.5 LSB of DNL while every row passes.
     - serious
     - The input pair is sized for the spacing spread as well as for INL, and an own check holds the DNL of the same 30 mismatch samples to 0.5 LSB. The locked limits stay unchanged.
     - The study doc/studies/threshold_dnl_mismatch.py (100,000 converters, 7 mV offset sigma, fixed seed) gives 9.9 mV spacing sigma, 13.8 % of converters over 0.5 LSB of DNL and an 85 % chance that the 30-sample INL row passes. The rows ``adc_ladder:spec:threshold_dnl`` and ``luatap:ladder:offset_prediction`` in signoff/pending carry the rule.

Third review
------------

The third review read the requirements, the design description and the work that follows the first cells, by reading and short calculations. The findings that concern parts not built yet are entered with those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 12
     - R_WL = (V(tap) - V(L))/I(H) and R_HW = (V(H) - V(tap))/I(H) sum to V(H,L)/I(H) for any V(tap), so a bench that probes W or any node off the string passes. The fix of finding 3 had made the invariant an identity.
     - serious
     - R_WL and R_HW are two-terminal measurements on either side of the selected tap (H open for R_WL, L open for R_HW), with the tap and the driven terminal held at their voltages of normal operation and the current read at the driven tap. The sum is held to 1e-9 in the model and 1e-4 in ngspice.
     - ``tests/test_string.py::test_model_sum_holds_at_every_condition`` and ``test_ngspice_sum_holds_at_tt``. Two planted bugs that hold W in place of the tap must fail, one in the model (``tests/test_model.py::test_planted_w_probe_breaks_the_sum``) and one in the bench (``tests/test_stringbench.py``).
   * - 13
     - Characterising only the extremes of supply and temperature gives 2.7 V and 5.5 V at -40 C and 85 C, while the locked switch rows hold 2.7 V at 27 C and the linearity rows hold both supplies at 27 C, so the model would borrow curves from other conditions.
     - serious
     - The switch is characterised at every locked process and resistor corner, at both supply extremes of the specification and at its minimum, 27 C and maximum temperature (30 conditions for the default block).
     - ``tests/test_size.py::test_conditions_cover_every_locked_switch_and_linearity_condition`` (every condition of the locked switch and linearity rows lies in the set), ``test_conditions_follow_supply_and_temperature`` and ``test_switch_is_sized_at_the_lowest_supply_in_both_orders``. The model is compared with ngspice at tt (2.7 V, 27 C), ss_res_high (2.7 V, 85 C) and ff_res_low (5.5 V, -40 C) in ``tests/test_string.py::test_model_agrees_with_ngspice``.
   * - 14
     - Four phase nets for each of 24 switches need about 192 driver instances and a 4 to 16 decoder about 104 more, so the block reaches about 856 kit MOSFET instances, which does not fit the CI budget.
     - serious
     - The wiper switches get no non-overlap, and the bulk ties share the gate phases (OFF on ONB, OFFB on ON), so the decoder drives two phases a switch. The b44 decoder holds 208 instances and the block 768 (752 since the wells issue), and ``luatap size`` refuses a block over 800 naming ``block.fine_bits``. The string with the decoder sweeps 256 codes in 22.9 s to 35.1 s at tt (doc/timing.rst). Sharing was checked against separate tie phases 20 ns late, which leave the switches' largest junction forward voltage within 0.05 V (doc/studies/tie_phases.py). The step bench shows well junctions up to 0.83 V forward for a few ns on the edges with either drive, from the closing shunt's on-state tie and from the coupling of an opening shunt's gate into the string, which stands as a listed miss for the switch wells.
     - ``tests/test_decoder.py::test_b44_fits_the_block_budget``, ``test_block_instances_just_inside_and_just_past``, ``make string-decoder``, and the listed miss ``test_well_junctions_stay_out_of_conduction``.
   * - 15
     - A shunt's p gates are about 2.3 pF, so a gap of a few gate delays measured on an unloaded decoder becomes nanoseconds of overlap under load, and a gap between 50 % crossings says nothing about conduction, which starts within a threshold of the rail. sf and fs, where ON and ONB skew most, were not run.
     - serious
     - The step bench drives the b44 string itself, every output loaded by the gates of its switch and the extracted wiring capacitance of the switch cell's gate nets, and measures the gap from the later of ON under 10 % and ONB over 90 % on the opening shunt to the earlier of ON over 10 % and ONB under 90 % on the closing one, at every locked corner (sf and fs included) at 2.7 V and 5.5 V and at -40 C and 85 C.
     - ``make decoder`` (20 runs, least gap 2.76 ns at ff_res_low, -40 C, 5.5 V), its own check ``luatap.decoderbench.check_steps`` with ``tests/test_decoder.py`` (a gap just past zero, both orders, garbled output, the gap read again from the waveforms), and the planted overlap patch.
   * - 16
     - sigma_u times the square root of the 255 units that change sides gives 16.0 sigma_u of DNL sigma at the b44 carry, while the ideal network gives 11.6 sigma_u, because V(W) is a ratio and the upper zone's swap partly cancels. No choice changes, since a single 5.73 um unit still misses.
     - minor
     - The ranking takes the carry sigma from a seeded Monte Carlo of the model with per-device mismatch, 1000 samples (seeds 1 to 1000) for each candidate at tt, the lowest supply and 27 C, over the four codes that the 127 to 128 step needs.
     - ``tests/test_rank.py::test_carry_sigma_of_the_ideal_b44_against_the_hand_calculation``: the first-order weights of the units that change sides sum to 11.62 sigma_u in closed form, and the Monte Carlo of the near-ideal b44 (1 mOhm switches) lies within 8 % of it and below sigma_u times the square root of 255 by more than a fifth. The ranking (doc/ranking.rst) gives 0.0429 LSB for b44 in its run of this release, 12.0 sigma_u.

Review of the sizing rules
--------------------------

A fault hunt on the sizing rules that drive every specification field (characterisation set, budgets, unit choice and centring, instance share) had only the requirements, the rules, the default specification and the field table. It ran the tool on the schematic alone for 30 specifications written for the purpose, with short ngspice probes and a NumPy Monte Carlo. Each finding is entered with its fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 17
     - Centring moved R0 after the budgets and the sigma check had used the nominal R0. With a 20 % band, a 20 kOhm to 60 kOhm row and a 0.3 LSB DNL limit, R0 fell to 156 Ohm and the unit's sigma came out 13 % over the budget while the tool exited with status 0.
     - serious
     - The budgets are taken again at the centred R0, and the unit is chosen again, until R0 changes by less than 0.1 % and the unit meets the sigma budget.
     - ``tests/test_size.py::test_budgets_follow_the_centred_r0``
   * - 18
     - The 400-instance share of the wiper stage does not hold the block to 800 kit MOSFET instances. With three p fingers to every n finger the eight shunts of b44 alone need 640 to 704 instances.
     - serious
     - The p device has as many fingers as the n device, each three times as wide (72 um at the default ratio), so a switch takes n fingers, p fingers and 4 ties. The shunt switch is sized to its budget (21 n fingers for b44, 46 instances), and the string's switches are held to 600 instances, which leaves 200 of the 800 for the decoder. b44 needed 560 (16 x 12 and 8 x 46), and needs 544 (16 x 14 and 8 x 40) with the transmission-gate ties of finding 46 and 32 um n fingers.
     - ``tests/test_size.py::test_string_instances_just_inside_and_past``, ``test_string_instances_name_the_larger_part_in_both_orders``, ``test_string_instances_fall_back_to_length_and_supply``, ``test_shunt_over_the_string_share_is_refused_before_simulation``, and the ``instances`` line of ``luatap size``. The decoder's share is checked with the decoder (``luatap:cell:decoder``).
   * - 19
     - The instance refusal always named ``supply.vcc_min``, also where five fine bits or a 20 um gate length caused it.
     - minor
     - The refusal names ``block.fine_bits`` where two fine bits would fit, ``switch.length_um`` where the length is above the kit's shortest, and ``supply.vcc_min`` otherwise.
     - ``tests/test_size.py::test_wiper_stage_instance_budget_names_the_field_to_mend``
   * - 20
     - A W_p/W_n ratio of 0.001, inside the field's range, gave a 0.04 um p finger and a traceback from ngspice. The same review saw a traceback for res_xhigh_po on a copy taken before its model was added.
     - minor
     - A p finger under the kit's 0.42 um is refused naming ``switch.wp_wn_ratio`` before any simulation. res_xhigh_po has its model, and the default block with it is refused naming ``targets.sigma_u``.
     - ``test_narrow_p_finger_is_refused``, ``test_xhigh_unit_is_refused_for_the_default_block``, ``test_xhigh_unit_follows_the_device``
   * - 21
     - The reader refused a centring band that reaches beyond the row (a 25 % tolerance), although a 10 % or 20 % band gives the same centred unit inside the row.
     - minor
     - The reader only asks that the nominal lie inside the row. The sizer refuses a centre that puts an extreme outside the row, and a length grid that cannot hit the band.
     - ``tests/test_spec.py::test_rhl_nominal_inside_the_row``, ``tests/test_size.py::test_band_pushed_out_of_the_row_is_refused``, ``test_zero_band_that_the_length_grid_misses_is_refused``
   * - 22
     - An R0 of 3.9 Ohm, below what four devices in parallel can draw (about 18 Ohm at 5.73 um), was refused as a sigma failure.
     - minor
     - A unit that no width and count can draw is refused naming ``block.rhl_nominal_ohm``.
     - ``test_unit_too_small_to_draw_is_refused``
   * - 23
     - The DNL and INL counts of closed shunts assume equal R_on in every shunt. With each shunt's R_on at its own voltage (0.64 to 1.0 of the worst at ss, 85 C) and the largest block next to L, the carry change is 2.13 shunts against 2, and the INL distance 1.65 against 1.25.
     - minor
     - The shares stay as budgets. The wiper-voltage model solves each shunt at its own voltage with the smallest blocks next to L and H, and ``luatap size`` refuses a block whose predicted figures miss the limits. For the default block the model predicts 0.059 LSB of DNL at the 127 to 128 carry (ff_res_low, 85 C, 2.7 V) against the 0.15 LSB that the DNL share allows.
     - ``tests/test_model.py::test_each_switch_takes_its_own_voltage``, ``tests/test_predict.py::test_check_just_inside_and_past_each_limit``, and the model against ngspice in ``tests/test_string.py``. Figures from the ``luatap size`` run of the default block in doc/model.rst.
   * - 24
     - The carry sigma rule (sigma_u times the square root of 255) overstates the b44 carry sigma by about 1.38 (a NumPy Monte Carlo of 20,000 samples gives 11.58 sigma_u).
     - note
     - The rule is kept as a deliberate bound and the cell reference says so. The ranking takes the carry sigma from a Monte Carlo of the model (finding 16).
     - ``luatap:arch:ranking`` in signoff/pending.

The fault hunt also found that the schematic switch has no junction areas and no deep n-well diode, so its VCC current (about 1.7 nA at 85 C) leaves out the well junctions. A probe of the kit's deep n-well diode gave 0.16 nA per 1000 um2 at 85 C and 7.6 nA at 125 C. The block's quiescent current row (``dpp:spec:iq``) is judged on the extracted block, so the estimate of the sizer only screens.

Review of the wiper-voltage model
---------------------------------

A fault hunt on the wiper-voltage model, the string description, the predicted figures and their checks had only the requirements and the design description. It worked by reading, by short probes against the package and by the saved ngspice runs of ``make compare``, and wrote each finding as a failing case in tests/test_review_model.py, which passes since the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 25
     - The comparison with ngspice looked only at V(W) and R_W. V(W) is a ratio, so a model with every unit at the nominal resistor corner instead of res high (12 % low) passed at ss_res_high with 0.015 LSB and 0.9 %, although R_HL is a binding row.
     - minor
     - R_HL is compared as well, within 1 % at every code, and V(H) and V(L) of the prediction must equal the simulation's.
     - ``tests/test_review_model.py::test_agreement_fails_a_prediction_at_the_wrong_resistor_corner``, ``tests/test_invariants.py::test_agreement_just_inside_and_past_each_limit``, ``test_agreement_picks_the_worst_rhl_in_both_orders``, ``test_agreement_refuses_other_terminal_voltages``
   * - 26
     - A figure that is not a number at one condition was kept as the worst, and the check then passed a DNL of 0.9 LSB at another condition.
     - minor
     - The worst and the check raise on any figure that is not finite.
     - ``test_nan_at_one_condition_does_not_hide_a_miss_at_another``, ``test_nan_string_resistance_does_not_hide_a_miss``, ``test_check_refuses_a_summary_that_is_not_a_number``
   * - 27
     - The monotonic check held with an LSB of zero or below, also for a falling V(W).
     - minor
     - The LSB must be finite and positive.
     - ``test_monotonic_refuses_a_step_that_is_not_positive``
   * - 28
     - A switch curve that stops short of the supply was accepted, so R_on beyond it was held at its last value, and a negative R_on gave a positive R_W figure.
     - minor
     - A curve must reach both rails within one step and hold a positive R_on, and the figures refuse an R_W that is not positive.
     - ``test_curve_that_stops_short_of_the_supply_is_refused``, ``test_curve_without_a_positive_resistance_is_refused``, ``test_figures_refuse_a_negative_wiper_resistance``
   * - 29
     - A wire resistance that is not a number was dropped as zero, and an infinite one opened the string.
     - minor
     - The string refuses a wire that is not a finite, non-negative resistance.
     - ``test_wire_that_is_not_a_finite_resistance_is_refused``
   * - 30
     - Each solution settled to 1 uV on its own, so with a steep R_on(V) the two parts of the string took R_on values up to the slope times 1 uV apart, and a correct model missed its own 1e-9 sum (1.6e-8 with a 3 kOhm peak).
     - note
     - The passes settle to 1 nV and the part solutions start from normal operation. The default block settles in four passes at every condition.
     - ``test_sum_holds_with_a_steep_switch_curve``
   * - 31
     - A refused block left the previous size report in place, so ``luatap netlist`` and ``layout`` run directly went on with sizes that no longer matched the specification.
     - note
     - Each report names the digest of the specification that it was made from, and ``luatap netlist``, ``layout``, ``predict``, ``rank`` and the bench modules refuse a report of another specification. An earlier mend removed the report before sizing, which left a build with no report after a refused run. A refused run now leaves the earlier report in place.
     - ``test_refused_block_keeps_the_report_that_later_steps_refuse``

The hunt also noted that the 0.05 LSB V(W) tolerance cannot tell the shunt R_on within about 45 % (every shunt at 1.5 or 0.5 times its R_on still passed at ff_res_low), and that the predicted figures use the schematic switch curves and no wiring. Both stand until the model is compared with the extracted block (``luatap:extract:model_vs_extracted``). Checks that held: terminal A and the current direction of the curve, the chain folding and the wire position for every split from two to six fine bits (the rendered netlist solved with ideal elements equals the model to 4e-11 V), the figure definitions and their worst picks, the mismatch draws per device, and the planted patches, where a crash errors the test instead of counting as a catch.

Review of the ranking
---------------------

A fault hunt on the three generators, the long bulk blocks, the per-code network of the model and the ranking had only the requirements of the ranking and the design description. It worked by reading and by short probes against the package on flat switch curves, and wrote each finding as a failing case in tests/test_review_rank.py, which passes since the fix. None was serious. The hunt did not run ngspice, Magic's bbox read-back or a full regeneration of doc/ranking.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 32
     - The TCR fell back to R_HL at the lowest temperature when the results held no 27 C point, though the range holds 27 C, which put the figure about 3 % off.
     - minor
     - The reference is 27 C where the range holds it and the lowest temperature otherwise, and a missing reference raises.
     - ``test_tcr_refuses_results_without_the_27_c_reference``
   * - 33
     - The ranking file named 27 C for the sigma, the TCR and the conditions when the range leaves 27 C out, where the code used 30 C.
     - minor
     - The file states the temperatures that were used, and the long devices are centred at the same reference temperature.
     - ``test_ranking_file_names_the_reference_temperature_of_a_range_without_27_c``
   * - 34
     - The file always stated 1000 samples, whatever count was run.
     - minor
     - Each row keeps its sample count, and the file states it.
     - ``test_ranking_file_states_the_sample_count_it_used``
   * - 35
     - The R_HL column was headed Ohm while its figures were in kOhm.
     - note
     - The header names kOhm.
     - ``test_rhl_column_header_names_the_unit_of_its_figures``
   * - 36
     - A chosen long split other than b44 was said to move the carry step from b44's value, two worst figures at different conditions quoted as one change.
     - minor
     - The reason compares the long split with the same split of units and gives each condition.
     - ``test_reason_compares_long_blocks_with_the_units_of_their_own_split``
   * - 37
     - dnl_mc added 3.5 sigma to the carry step worst over all 30 conditions, while the mismatch row holds at the lowest supply and 27 C, so a candidate could fail a row that it meets.
     - minor
     - dnl_mc takes the worst systematic DNL over every code at the lowest supply and the reference temperature, every corner, and adds 3.5 sigma of the carry step. Taking every code also covers a split whose largest systematic step is not the mid-scale carry (b62).
     - ``test_dnl_mc_is_judged_at_the_conditions_of_its_own_row``
   * - 38
     - An areas file with the wider switch cell drawn smaller was accepted, and the fit then gave a wide shunt a negative area.
     - minor
     - The wider drawn cell must have the larger area, and a switch area of zero or less raises.
     - ``test_areas_refuse_a_shunt_cell_smaller_than_the_switch_cell``
   * - 39
     - The area of a switch of another gate length, and of a unit of another resistor device, was scaled from the drawn cells as if they were the same.
     - minor
     - A switch must match the drawn cells in everything but its fingers, and a resistor in device, width and device count.
     - ``test_areas_refuse_a_cell_that_was_not_drawn``
   * - 40
     - With a legal wp_wn_ratio of 5 the p fingers of the two drawn cells differ in width, and the area fit refused them.
     - minor
     - The area is linear in the total pass width through the two drawn cells (mended before the case ran).
     - ``test_ranking_takes_the_areas_of_a_legal_wide_p_switch``
   * - 41
     - The generator built a bulk string without coarse bits or with a negative count, and dropped the long option of SS and BW without a word.
     - minor
     - The bulk string needs at least one fine and one coarse bit, and long blocks are refused for SS and BW.
     - ``test_generate_refuses_a_string_it_cannot_build``
   * - 42
     - A binary-weighted string without wiring to W crashed with a type error.
     - minor
     - Missing wiring is refused by name.
     - ``test_binary_weighted_generator_names_its_missing_wiring``
   * - 43
     - A network of some codes took 127.5 as code 127.
     - minor
     - Codes must be whole numbers.
     - ``test_network_refuses_codes_that_are_not_whole_numbers``

The hunt also noted the following without a case. The long-block cost is the difference of two magnitudes, each at its own condition, which the file now says. The quiescent-current, switch R_on and INL-with-mismatch rows are not judged by the ranking, which the file now says, and the choice is said to meet every row that the ranking judges. R_W of BW is the budget's wiring allowance while no other candidate carries wiring, which the file states. The mismatch draws depended on the largest device count of every size given, also of a cell that the string does not use; they now follow the cells that the string uses. ``luatap rank`` trusted the size report of the specification even where the specification changed after sizing, as every later step did. Each report now names the digest of its specification, which every later step holds (Review of the reports and the command line).

Review of the decoder
---------------------

A fault hunt on the decoder, its benches and their own check had only the requirements of the decoder and its description. It worked by reading, by short probes against the package and by step bench runs on the schematic decoder, and wrote each finding as a failing case in tests/test_review_decoder.py, which passes since the fix. Findings 44 to 48 stand for the fourth review of the shared design review, so this hunt continues at 49.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 40

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 49
     - The step bench left out the drains of the off-state ties, an n+ diffusion on BN in the substrate and a p+ diffusion on BP in the VCC n-well. BP rose 0.83 V over VCC on a closing upper shunt (tt, 5.5 V, -40 C) while the bench reported 0.63 V.
     - serious
     - The bench also reads BN against GND and BP against VCC for every switch.
     - ``test_step_bench_reads_the_off_tie_junctions``, and the waveform reading of ``tests/test_decoder.py::test_junction_read_again_from_the_waveforms``.
   * - 50
     - The static check judged the quiescent current at the highest supply alone, while the locked ``iq`` row holds at both supplies at 85 C.
     - minor
     - The largest current over every supply at the highest temperature is judged, and a run at the highest supply must exist.
     - ``test_static_check_judges_both_supplies_at_the_hottest``
   * - 51
     - A capacitor between ON and OFFB (or ONB and OFF) was counted on both nets, though the block ties them into one.
     - note
     - The wiring load sums the capacitors of the joined net once and leaves out those with both ends on it.
     - ``test_wiring_loads_drop_the_capacitance_between_shared_phases``
   * - 52
     - A run that stopped before its checks (a missing capacitance, an ngspice error) left the report of an earlier pass in place.
     - minor
     - The report is removed when a run starts.
     - ``test_failed_run_leaves_no_report_of_an_earlier_pass``
   * - 53
     - A capacitance with its unit after the scale (1.5fF), which ngspice reads, was refused, and the t and mil scales were missing.
     - minor
     - The parser takes a unit after the scale and knows t and mil.
     - ``test_spice_values_with_a_unit_after_the_scale``

The hunt also noted that two tests compared femtofarad values with pytest's default absolute tolerance of 1e-12, which passes almost any value; they now give their own tolerance. Checks that held: the gate stacks and predecoder lines for odd and even fine bits, one settled state of each shunt loop at every code, the gate loads of the ties, the instance count of the extracted decoder (208), the stepped codes, the crossing senses and the choice of opening and closing shunt, the junction node lists of all 24 switches, a failed measurement voiding the run, and the 10 ns time step limit (a 200 ps limit moved the gaps by about 40 ps and the junction voltage by 5 mV).

Fourth review
-------------

The fourth review read the requirements, the design description and the issues that follow the decoder, by reading, short calculations and three probes of the schematic switch. The findings on the switch wells and the run budget are entered here with the work that answers them, and finding 45 (one model held to schematic and extracted netlists) with the extracted switch curves. Findings 47 and 48 are entered with the block and its linearity bench.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 40

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 44
     - The run table allowed 15 s a linearity run, while the string alone took 38.8 s to 48.1 s for its two sweeps at about 21 Newton iterations a code, so the block's 165 sweeps in every CI would take 52 to 75 minutes on two cores.
     - serious
     - The on-state ties hold both wells over the whole range, and the project's runs use ``ngbehavior=spe``, whose ``.dc`` sweep starts each point from the last solution. The string now takes about 10 iterations a code at 2.7 V and 32 at 5.5 V, and the string driven by the decoder 35 and 57. The 8-iteration aim is not met. The causes found and the options tried are in the string bench reference, and the run budget is recomputed from measured figures in the run time reference (about 29 minutes of block sweeps on schematic cells).
     - doc/timing.rst (CI budget of the block), doc/stringbench.rst (Newton iterations of the code sweep), doc/studies/newton.py and doc/studies/ngbehavior.py, and the up and down sweeps of ``tests/test_string.py::test_up_and_down_sweeps_agree``.
   * - 45
     - One model was to be held to two netlists. Once the model reads extracted switch curves, the block's comparison holds it to the block schematic within 5 % on R_W, while the extracted cells lay 35 % above the schematic at codes 0 to 16 and 5 % to 9 % elsewhere, so the comparison would fail at nearly every code.
     - serious
     - The curve source is an argument of the model (schematic or extracted, each extracted cell at its own width), every comparison pairs like with like, and ``luatap size`` and ``luatap predict`` print the source. The extracted cells themselves were brought to within 4.6 % and 6.3 % of the schematic by dummy fingers (layout reference, The outermost contact).
     - ``make compare-extracted`` in CI (V(W) within 0.0042 LSB and R_W within 1.02 % at ss_res_high, 85 C, 2.7 V and tt, 27 C, 2.7 V), tests/test_curve_source.py, and for the block the schematic ``make compare`` that the block issue adds.
   * - 46
     - A well check that held the junction forward bias to 0.2 V and the two-start difference to 1 mV passed the single-device ties, whose closed wells sat 114 mV below and 161 mV above A (ss, 85 C, 2.7 V), reverse biased, with a two-start difference of microvolts.
     - serious
     - The well bench holds the distance of each closed well from A and of each open well from its rail to 10 mV at every V_A, at 30 conditions on both cells, and prints the two-start difference beside them (also held to 10 mV).
     - ``make wells`` (largest 0.054 mV), ``luatap.wellbench.check`` with tests/test_wells.py, and the planted patch tests/faults/single_device_ties.patch (115 mV and 173 mV).

Review of the switch wells
--------------------------

A fault hunt on the transmission-gate ties, the well bench, its own check, the upward and downward sweeps and the change of compatibility mode had only the requirements of the wells issue and the design. It worked by reading, by short probes against the package and by well bench runs on the schematic switch, and wrote each finding as a failing case in tests/test_review_wells.py, which passes since the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 40

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 54
     - The two starts of the well bench were set by ``.nodeset`` alone. At 16 of the 26 steps (V_A from 0 to 0.97 V and from 2.16 V to 2.7 V at ss_res_high, 85 C, 2.7 V) the operating point fell back to gmin stepping, which starts every node from 0 V, so a latch given opposite node sets beside the copies ended in the same state in both halves.
     - serious
     - Each copy's wells are held at their start rail through a conductance of 1 S times rel^8, and a ``.dc`` sweep of rel from 1 to 0 at every step releases it, so that the start holds whatever the solver does. The bench prints the released value of every step, and the parser refuses a step that was not released. A run takes 2 s to 10 s.
     - ``test_opposite_starts_reach_every_operating_point`` (the latch started the same way), ``tests/test_wells.py::test_start_conductances_must_be_released_at_every_step``.
   * - 55
     - The parser never read the V(A) column, so 26 rows at V_A = 0, rows that stopped at half the supply or a sweep at another supply passed, and the single-device ties fail only near the rails.
     - moderate
     - Step k must lie at k/25 of the condition's supply within 1 mV.
     - ``test_parse_refuses_terminal_voltages_that_miss_the_sweep``
   * - 56
     - R_on was read as its magnitude, so B below A under the current forced from B to A, which means a wrong node or sense, passed.
     - minor
     - An R_on that is not positive is refused.
     - ``test_parse_refuses_a_negative_on_resistance``
   * - 57
     - ``ngspice.run`` accepted a run in which ngspice selected no compatibility mode, for example an ngspice without spe or another start-up file, which reads the kit differently and draws another mismatch sample.
     - minor
     - Every run must report that it selected spe.
     - ``test_run_refuses_a_run_in_another_compatibility_mode``

Checks that held: the drain, gate, source and body of every tie and pass device, the gate loads of the decoder's output stages (the pass gates and three ties on each phase), the tie phases and the open copies' terminal B, one start of each copy at each rail, the pairing of every column and the worst picks in both orders, the limit itself, rows of other tags, cross starts (BN at GND with BP at VCC) giving the same solution within 15 pV, the switch and shunt at four more crossings of corner and temperature (largest 0.054 mV), the start-up files of the project and of sign-off both ending in spe, no rshunt or gshunt in either string deck, the up and down sweeps at tt (8.6e-6 LSB), the running total of the iteration counts, and the LSB of the sweeps (VCC/256 differs from V(H,L)/256 only by the 1 mOhm leads).

Review of wide fingers and the curve source
-------------------------------------------

A fault hunt on the dummy fingers, the sizing of wide fingers and its refusal, and the source of the model's switch curves had only the requirements of the layout issue and the design. It worked by reading, by probes against the package with the characterisation replaced, and by two layouts drawn with the kit's generators at 100 um fingers, and wrote each finding as a failing case in tests/test_review_fingers.py, which passes since the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 40

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 58
     - Where no limit alone asked for more than 600 instances, the refusal named every limit that asked for more than one finger a switch, so the DNL and INL budgets (14.6 Ohm and 46.8 Ohm), which set no width beside the 10.95 Ohm end budget, were named as binding, in both orders of the larger part.
     - moderate
     - The joint refusal names only the limits that set a width, the tightest shunt limit (ZSE and FSE both where equal) and the wiper's.
     - ``test_together_refusal_names_only_the_fields_that_bind`` (74.92 um with 900.01 um, 350 um with 450 um)
   * - 59
     - With ``targets.wiper_ron_ohm`` equal to ``targets.switch_ron_ohm`` the refusal named only the first, and relaxing it as told left the block refused.
     - minor
     - Both are named where they are equal, as ZSE and FSE are.
     - ``test_equal_wiper_rows_are_both_named``
   * - 60
     - The size check of an extracted cell counted every device of the finger's width, so ties as wide as the fingers made a fresh cell fail and a stale one pass, it never read the gate length, and it took a cell without dummies whose extra fingers made up the count.
     - moderate
     - A device counts as a pass finger only with its gate on ON or ONB between A and B, and as a dummy only with its gate on its well and source and drain on one terminal, each at the size's width and length, and both counts must match.
     - ``test_a_fresh_cell_whose_ties_are_as_wide_as_its_fingers_is_taken``, ``test_a_stale_cell_that_the_ties_make_up_is_refused``, ``test_a_stale_cell_of_another_length_is_refused``, ``test_a_stale_cell_without_dummies_is_refused``
   * - 61
     - A width between 1e-8 um and 1e-7 um over whole fingers (900.0000001 um) took one finger more than it needed, because the finger count and the snapped finger width had different tolerances.
     - minor
     - The width is put on the 0.01 um grid first, a width within 1e-6 um of a grid line staying on it, and the fingers are counted from that.
     - ``test_a_width_a_hair_over_whole_fingers_takes_no_extra_finger``

Checks that held: the widest finger and the next grid step past it in n and p with no finger over 100 um from 0.5 um to 2000 um, the instance count against the rendered cell and the dummies' nets for odd and even finger counts, growth at a measured R_on equal to the target, the refusals where one part binds alone in both orders and with FSE tighter than ZSE, ``luatap predict`` on each source asked and its refusal of a missing or stale extracted cell, the dummy nets and the contact cuts at 100 um fingers (geometry only), and the extracted comparison's refusal of a prediction with a NaN or a missing code. The requirement that the extracted R_on lies within a few percent of the schematic needs extraction and ngspice runs, which the hunt left to the layout reference.

Review of the reports and the command line
------------------------------------------

A fault hunt on the digest that each report carries, the refusals of a report of another specification, make's stamps, the command-line checks, the device names, the progress lines and the printed format had only the requirements of the reports issue and the design in the README. It worked by reading, by probes against the package with the characterisation and the extraction replaced, by make runs with a stand-in for the tool, and by one ``luatap size`` run, and wrote each finding as a failing case in tests/test_review_cli.py, which passes since the fix. Rows 74 and 75 were noted by the hunt without a case and have their case in tests/test_cli.py.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 40

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 62
     - A bench module that refused a size report of another specification deleted its earlier report first, so the refusal lost the last run's report.
     - moderate
     - The well and decoder benches remove their report only once the size report is read and the run starts.
     - ``test_a_bench_that_refuses_the_report_keeps_its_earlier_report``
   * - 63
     - The command named in a refusal was not quoted, so a build or specification path with a space could not be pasted and run.
     - minor
     - The build and the specification are quoted as the shell reads them.
     - ``test_the_named_command_runs_as_given_for_paths_with_spaces``
   * - 64
     - A missing or stale areas file named ``luatap layout`` without the build and the specification, which would lay out the default build.
     - minor
     - Both refusals name ``luatap --build BUILD layout SPEC``.
     - ``test_rank_names_the_layout_command_of_its_own_build_and_specification``
   * - 65
     - ``make ranking-doc`` refused the default specification spelled ./specs/dpp_50k.toml or by its absolute path, and under ``make -j`` its guard could run beside the layout.
     - minor
     - The target compares the real paths and takes either the layout or the refusal as its only prerequisite.
     - ``test_ranking_doc_takes_the_default_specification_by_any_spelling``
   * - 66
     - ``--build ''`` meant the current folder, and a dangling link as the build ended in a traceback at the first folder made.
     - moderate
     - An empty path and a link to nothing are refused with status 2 and one line.
     - ``test_a_build_that_cannot_be_a_folder_is_refused``
   * - 67
     - ``rank --out`` naming a folder or a path below a file ended in a traceback after the whole ranking, and ``--out ''`` fell back to the default file.
     - moderate
     - ``--out`` is checked before the ranking runs, with status 2 and one line.
     - ``test_rank_refuses_an_out_that_cannot_be_written``
   * - 68
     - A size report whose finger count was a string or whose width was null passed the reader, and ``netlist`` then ended in a traceback.
     - moderate
     - Every size field must be present and of its own type, finite where it is a number, or the report is refused.
     - ``test_a_report_with_a_size_of_the_wrong_kind_stops_with_one_line``
   * - 69
     - The size output never named the switch devices, which the README says are printed by their full names.
     - minor
     - A ``devices`` line names the n and p devices and the unit's resistor.
     - ``test_the_size_output_names_the_switch_devices_in_full``
   * - 70
     - The unit line gave its width and length without a unit.
     - minor
     - They print in um.
     - ``test_the_unit_line_gives_its_width_and_length_with_their_unit``
   * - 71
     - The engineering notation had no atto prefix, so 4.2e-16 A printed in exponent form.
     - minor
     - The prefixes reach atto.
     - ``test_engineering_notation_reaches_attoamperes``
   * - 72
     - The prediction table printed INL, DNL, ZSE and FSE as bare numbers beside R_W and R_HL with their units.
     - minor
     - Their headers give LSB.
     - ``test_the_prediction_table_gives_the_unit_of_its_lsb_figures``
   * - 73
     - The crossing table printed the leakage, and the decoder bench its current refusal, in exponent form.
     - minor
     - Both use the engineering notation, as do the well and decoder reports.
     - ``test_the_crossing_table_prints_the_leakage_in_engineering_notation``, ``test_the_decoder_current_refusal_prints_in_engineering_notation``
   * - 74
     - A size report of the same specification written again outside make (for example by ``luatap size --schematic-only``) left make's stamps unchanged, so ``netlist`` and ``layout`` did not run again.
     - minor
     - The stamp also holds a hash of the size report's text.
     - ``test_make_runs_size_again_for_another_specification``
   * - 75
     - ``luatap predict`` ended in a traceback where a predicted figure was not a number, because the worst pick ran outside its refusal.
     - minor
     - The worst pick is refused with status 2 and one line, and no CSV is written.
     - ``test_predict_stops_with_one_line_on_a_figure_that_is_not_a_number``
   * - 76
     - Some valid nominals (11 of 20000 log-spaced res_high_po nominals from 9 kOhm to 1 MOhm, such as 50731.49 Ohm, and 5 of res_xhigh_po) were refused because R0 did not settle within four passes. The budget and the centred unit flipped between two grid lengths. The reach study (doc/studies/reach.py) found it, outside the hunt.
     - moderate
     - Where the unit returns to the size of two passes before, the pass whose budget was taken at no more than its unit's R0 is kept, because its shunt budget is the tighter.
     - ``test_a_unit_that_flips_between_two_lengths_settles_on_the_tighter_budget``, ``test_a_unit_that_settles_keeps_its_own_budget``

Checks that held: a refused size run leaves every file outside BUILD/size/passes/ unchanged, a report whose specification entry is a list or whose digest is a number is refused by every later step, the areas file of another specification is refused, the areas file, the prediction file and the ranking carry the digest, the digest follows the fields and not their spelling or the kit path, a path outside ASCII is named as given, make runs nothing again for a comment or another spelling of the path and runs the size step again for a changed source, ``make predict`` follows ``make extract``, a build in a place that cannot be written is refused, every bench module refuses a bad job count and build, a switch device of another kind or prefix is refused naming the short names, the progress lines cover the unit, the reference switch, each pass and the model, and the ranking names the split as the specification's choice and never as signed off. The real ``luatap size`` run on two cores left no step silent for more than 58 s (the shunt's second layout pass). LSB figures under 1e-4 would print in exponent form, and the compare outcome lines print their figures without a unit. Both are left as they are.
