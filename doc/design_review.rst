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
     - The switch takes separate gate phases (ON, ONB) and bulk-tie phases (OFF, OFFB), so the decoder can drive shunt pairs and bulk ties from non-overlapping phases with the opening edge first.
     - The glitch bench at ff and 5.5 V, which comes with the decoder (``luatap:cell:decoder``).
   * - 8
     - The binary-weighted string is 255 R0 long, so FSE fails by construction and the ranking would judge BW on a missing unit.
     - minor
     - One fixed R0 sits between the upper chain and H.
     - A generator test that the ideal BW string is 256 R0 and code 255 sits one LSB below H. Not written yet (``luatap:arch:binary_weighted``).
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

One reviewer read the requirements, the design description and the work that follows the first cells, by reading and short calculations. The findings that concern parts not built yet are entered with those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 13
     - Characterising only the extremes of supply and temperature gives 2.7 V and 5.5 V at -40 C and 85 C, while the locked switch rows hold 2.7 V at 27 C and the linearity rows hold both supplies at 27 C, so the model would borrow curves from other conditions.
     - serious
     - The switch is characterised at every locked process and resistor corner, at both supply extremes of the specification and at its minimum, 27 C and maximum temperature (30 conditions for the default block).
     - ``tests/test_size.py::test_conditions_cover_every_locked_switch_and_linearity_condition`` (every condition of the locked switch and linearity rows lies in the set), ``test_conditions_follow_supply_and_temperature`` and ``test_switch_is_sized_at_the_lowest_supply_in_both_orders``. The third model comparison at ff, 5.5 V, -40 C comes with the model (``luatap:test:model_vs_ngspice``).
