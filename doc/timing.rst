Run times
=========

The table gives the measured wall time of each run of this release. The run budget of the block allows 3 s for one switch or tempco run and 15 s for one linearity run on the extracted block.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Where it was measured
   * - switch bench, one ngspice run on the extracted switch (three instances of 14 devices and 326 wiring resistors each), tt, 27 C, 2.7 V
     - 0.47 s to 0.75 s (three repeats), against 2.9 s to 3.1 s for the earlier release's 4 x 32 um switch without dummies
     - the project's ngspice runner on the extracted switch of ``make`` (1 x 74.92 um n, 3 x 74.92 um p), one core
   * - the same bench on the schematic switch
     - 0.5 s to 0.6 s (three repeats)
     - the project's ngspice runner
   * - the same bench on the extracted shunt (three instances of 30 devices and 948 wiring resistors each), tt, 27 C, 2.7 V
     - 1.35 s to 1.88 s (three repeats), against 27.7 s to 35.2 s for an earlier release's shunt of 21 x 24 um fingers
     - the project's ngspice runner on the extracted shunt of ``make`` (5 x 97.88 um n, 15 x 97.88 um p), one core
   * - the same bench on the schematic shunt
     - 1.8 s to 2.3 s (three repeats)
     - the project's ngspice runner
   * - string bench, b44 string schematic (560 kit MOSFET instances, 992 resistors), both runs in one ngspice process, tt, 27 C, 2.7 V
     - 71.0 s (expansion 1.4 s, run 1 38.8 s, run 2 30.5 s)
     - ``luatap.stringbench`` on one core, see the string bench reference
   * - the same string bench at tt, -40 C, 2.7 V
     - 91.4 s (run 1 48.1 s, run 2 40.6 s)
     - ``make bench-model``, limited by taskset to two cores apart from a CI run
   * - the same string bench at the three compared conditions, two at a time
     - 89 s (tt, 27 C, 2.7 V), 83 s (ss_res_high, 85 C, 2.7 V), 115 s (ff_res_low, -40 C, 5.5 V)
     - ``make compare``, 8 cores
   * - the same string bench at tt, -40 C, 2.7 V, with two other string runs on the machine
     - 149.7 s (run 1 73.3 s, run 2 74.4 s)
     - ``make bench-model`` of this release, limited by taskset to two cores
   * - string bench of this release, sized b44 string (544 kit MOSFET instances, 992 resistors, transmission-gate ties, ``ngbehavior=spe``, reltol 1e-7, vntol 1e-9), both runs in one process
     - 20 s at tt, 27 C, 2.7 V (10.9 Newton iterations a code over the four sweeps), 19 s at ss_res_high, 85 C, 2.7 V (9.9), 56 s at ff_res_low, -40 C, 5.5 V (32.3)
     - ``make compare`` of this release, two runs at a time on 4 cores
   * - one upward and one downward sweep of normal operation on the same string
     - 14.9 s at tt, 27 C, 2.7 V (10.0 a code), 9.8 s at ss_res_high, 85 C, 2.7 V (9.0), 27.3 s at ff_res_low, -40 C, 5.5 V (34.5)
     - doc/studies/sweep_directions.py, two runs at a time on 2 cores beside a CI run
   * - well bench, sized switch and shunt at 30 conditions each (60 runs, 26 steps of six copies a run, each step a sweep of five points)
     - 1 min 28 s (5 min 25 s of processor time), 2 s to 4 s a switch run and 4 s to 10 s a shunt run
     - ``luatap.wellbench`` as ``make wells`` runs it, ``JOBS=4`` on 4 cores
   * - wiper-voltage model, 256 codes at all 30 conditions, all four solutions
     - 1.30 s (43.2 ms a condition), 3.1 s (104 ms) before the per-code folding
     - ``make bench-model`` of this release and of the one before
   * - string bench of the other generators at tt, 27 C, 2.7 V: a 6-bit single stage (64 codes, 768 kit MOSFET instances), a binary-weighted string of 4-finger shunts (192), b44 of long bulk blocks with the default switches (560)
     - 42 s, 47 s and 141 s, two at a time
     - a script that makes the three runs of the test session's fixture with the same sizes, limited by taskset to two cores while ``make bench-model`` ran on two others
   * - decoder static bench, 256 codes, extracted decoder without its capacitors, tt, 27 C, 2.7 V and tt, 85 C, 5.5 V
     - 6.5 s and 5.1 s
     - ``luatap.decoderbench.run_static`` alone, 8 cores with a review run beside it
   * - the same bench at tt, 27 C, 2.7 V with the 3248 capacitors of a resistance extraction, codes 0 to 31
     - 32.9 s (53 Newton iterations a code), 2.9 s without the capacitors
     - ngspice on the saved deck, one core
   * - decoder step bench, extracted decoder (capacitance only) driving the b44 string schematic, 20 conditions
     - 10.4 s to 16.2 s a run
     - ``make decoder`` of this release, six runs at a time on 8 cores
   * - the same step bench at tt, -40 C, 5.5 V with a resistance and capacitance extraction of the decoder
     - 71.3 s, against 12.8 s with capacitance only; 175 s with a 2 ns time step limit against 44 s
     - ``luatap.decoderbench.run_step`` alone, the decoder extracted both ways
   * - ``make decoder`` after a source change (sizing with layout passes, netlists, layouts, extraction, 30 static and 20 step runs)
     - 4 min 2 s and 2 min 54 s
     - the development checkout, 8 cores, ``JOBS=6``
   * - ``make decoder`` in .ci/run (extraction, 30 static and 20 step runs)
     - 4 min 15 s
     - the CI run below, from the file times of its build folder
   * - b44 string driven by the schematic decoder (768 kit MOSFET instances), one ``.dc`` sweep of 256 codes, tt, 27 C, 2.7 V
     - 22.9 s and 35.1 s in two runs (9366 Newton iterations, 36.6 a code)
     - ``make string-decoder`` of the earlier release, with other runs on the machine
   * - the same with the transmission-gate ties (752 kit MOSFET instances) under ``ngbehavior=spe``
     - 19.0 s and 21.7 s in two runs (9057 Newton iterations, 35.4 a code) at 2.7 V, 32.6 s (57.3 a code) at tt, 27 C, 5.5 V
     - ``make string-decoder`` of this release, and ``luatap.decoderbench.SWEEP_BENCH`` at 5.5 V with the same cells
   * - ``luatap rank`` of the default specification, 12 candidates at 30 conditions and 1000 mismatch samples each
     - 36 s to 55 s (five runs), 44.7 s on 2 cores
     - the development checkout, 8 cores, while other runs shared the machine, and ``make rank`` in the CI run below
   * - ``make`` with no .venv and no build (install, characterisation at 30 conditions, sizing of both switches with two layout passes each, the model's prediction, layouts)
     - 3 min 23 s, and 0.4 s for a second ``make``
     - a fresh clone with shared/ beside it, limited to 4 cores with taskset, ``JOBS=4``, on the reports issue's second commit
   * - ``make test`` after it (900 tests and three expected failures, the string bench runs among them)
     - 3 min 45 s
     - the same clone, 4 cores
   * - ``luatap size`` alone in a new build folder, with a progress line before and after each step
     - 3 min 17 s, the longest step without a line 58 s (the shunt's second layout pass)
     - ``make size`` limited to 2 cores with taskset, ``JOBS=2``, and the fault hunt's run on the same cores
   * - string bench on the extracted switch, shunt and unit cells (464 kit MOSFET instances of the switches, the extracted wiring resistors, no capacitors), both runs in one ngspice process
     - 105 s at tt, 27 C, 2.7 V and 102 s at ss_res_high, 85 C, 2.7 V, with 10.2 and 10.6 Newton iterations a code over the four sweeps
     - ``make compare-extracted``, the two conditions at once on four cores (2 min 30 s for the target with its characterisation)
   * - spec check of ``signoff run``, 25 switch runs on the extracted switch
     - 66 s (2 cores)
     - the CI run below
   * - the whole of .ci/run from a clean clone with the extracted comparison (install, sizing with layout passes and the extracted curves, layouts, ``make wells``, ``make decoder``, ``make compare-extracted``, the tests, the ranking, ``signoff run``)
     - 19 min 54 s, of which 4 min 43 s for the tests (780 and three expected failures)
     - clean clone with shared/ beside it, empty HOME, limited to 2 cores with taskset, on the layout issue's second commit
   * - the whole of .ci/run from a clean clone with the well bench (install, sizing with layout passes, layouts, ``make wells``, ``make decoder``, the tests, the ranking, ``signoff run``)
     - 15 min 20 s, of which 2 min 28 s for ``make wells``, 4 min 9 s for ``make decoder`` with its extraction and 4 min 6 s for the tests (694 and three expected failures)
     - clean clone with shared/ beside it, empty HOME, limited to 2 cores with taskset, on the wells issue's last code commit
   * - the whole of .ci/run from a clean clone with the decoder (install, sizing with layout passes, layouts, ``make decoder``, the tests, the ranking, ``signoff run``)
     - 18 min 48 s, of which 5 min 18 s for the tests (611 and two expected failures)
     - clean clone with shared/ beside it, empty HOME, limited to 2 cores with taskset, on the first commit of the decoder
   * - the whole of .ci/run from a clean clone (install, sizing with layout passes, layouts, the tests, the ranking, ``signoff run``)
     - 25 min 1 s, of which 10 min 20 s for the tests (527 and one expected failure, eight string bench runs among them)
     - clean clone with shared/ beside it, empty HOME, limited to 2 cores with taskset, on the first commit of the generators and the ranking (before the ranking's fault hunt); 20 min 19 s and 6 min 1 s for the tests on the release before

``luatap size`` took 2 min 34 s on four cores in the layout issue's release, with two extracted passes of each switch and the extracted curves of both cells at 30 conditions for the prediction. The extracted shunt no longer dominates it, because its bench run fell from about 30 s to under 2 s with few wide fingers. The string bench runs the eight kit runs of the tests (five of b44, one each of the 6-bit single stage, the binary-weighted string and b44 with long bulk blocks) two at a time in one session fixture.

CI budget of the block
----------------------

The figures above set the budget that the block's benches start from. Every CI run will hold about 165 sweeps of 256 codes of the block (linearity at 30 conditions with a second sweep for R_W at 2.7 V, 30 mismatch samples, two R_W faults of 15 runs each, two sweeps wherever R_W is judged), about 150 of them at 2.7 V. The block drives its string through the decoder, so a sweep costs what the string with the decoder costs, not the string alone.

.. list-table:: One sweep of 256 codes on one core, schematic cells
   :header-rows: 1

   * - Netlist
     - 2.7 V
     - 5.5 V
   * - string with ideal phase sources, earlier release (single-device ties, hs)
     - 19.4 s (about 21 iterations a code)
     - not measured
   * - string with ideal phase sources, this release
     - about 5 s to 7 s (10.0 a code)
     - about 14 s (32 to 38 a code)
   * - string driven by the decoder, this release
     - 19 s to 22 s (35.4 a code)
     - 32.6 s (57.3 a code)

On schematic cells the block's 165 sweeps come to about 150 x 20 s + 15 x 33 s, 58 core-minutes, or 29 minutes on the two cores of CI, against about 15 minutes for the rest of .ci/run. The extracted block adds its wiring. The string of extracted cells takes the same 10 to 11 Newton iterations a code as the schematic string at 2.7 V, but each iteration about five times as long (about 100 s a condition against about 20 s, table above), which the extracted wiring resistors of the 24 switch cells and 256 units cost. A full resistance and capacitance extraction made each Newton iteration of the decoder ten times slower (table above). The string alone takes 10 iterations a code at 2.7 V, 25 % over the aim of 8, and about four times the aim at 5.5 V. The decoder adds about 25 iterations a code at 2.7 V, so the block issue must time its bench on the extracted block before it adds the mismatch and fault runs, and bring the decoder's share down (its feedback loops and thresholds) where the total passes 60 minutes. The string bench's own analysis of the iterations is in the string bench reference.
