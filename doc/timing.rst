Run times
=========

The table gives the measured wall time of each run of this release. The run budget of the block allows 3 s for one switch or tempco run and 15 s for one linearity run on the extracted block.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Where it was measured
   * - switch bench, one ngspice run on the extracted switch (three instances of 12 devices and 543 wiring resistors each), tt, 27 C, 2.7 V
     - 2.9 s to 3.1 s (three repeats)
     - the project's ngspice runner on the extracted 4-finger switch of ``make``
   * - the same bench on the schematic switch
     - 0.5 s to 0.6 s (three repeats)
     - the project's ngspice runner
   * - the same bench on the extracted shunt (three instances of 46 devices and 2574 wiring resistors each), tt, 27 C, 2.7 V
     - 27.7 s to 35.2 s (three repeats)
     - the project's ngspice runner on the extracted 21-finger shunt of ``make``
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
   * - wiper-voltage model, 256 codes at all 30 conditions, all four solutions
     - 1.30 s (43.2 ms a condition), 3.1 s (104 ms) before the per-code folding
     - ``make bench-model`` of this release and of the one before
   * - string bench of the other generators at tt, 27 C, 2.7 V: a 6-bit single stage (64 codes, 768 kit MOSFET instances), a binary-weighted string of 4-finger shunts (192), b44 of long bulk blocks with the default switches (560)
     - 42 s, 47 s and 141 s, two at a time
     - a script that makes the three runs of the test session's fixture with the same sizes, limited by taskset to two cores while ``make bench-model`` ran on two others
   * - ``luatap rank`` of the default specification, 12 candidates at 30 conditions and 1000 mismatch samples each
     - 36 s to 55 s (five runs), 44.7 s on 2 cores
     - the development checkout, 8 cores, while other runs shared the machine, and ``make rank`` in the CI run below
   * - ``make`` with no .venv and no build (install, characterisation at 30 conditions, sizing of both switches with two layout passes each, the model's prediction, layouts)
     - 6 min 0 s
     - the development checkout, 8 cores, ``JOBS=6``
   * - ``make test`` after it (428 tests and one expected failure, five string bench runs among them)
     - 5 min 52 s
     - the same checkout, 8 cores
   * - spec check of ``signoff run``, 25 switch runs on the extracted switch
     - 66 s (2 cores)
     - the CI run below
   * - the whole of .ci/run from a clean clone (install, sizing with layout passes, layouts, the tests, the ranking, ``signoff run``)
     - 25 min 1 s, of which 10 min 20 s for the tests (527 and one expected failure, eight string bench runs among them)
     - clean clone with shared/ beside it, empty HOME, limited to 2 cores with taskset, on the first commit of the generators and the ranking (before the ranking's fault hunt); 20 min 19 s and 6 min 1 s for the tests on the release before

Most of ``make`` is the shunt's two extracted passes, each 15 runs of the bench on the extracted shunt at the supply where its schematic R_on is worst (2.7 V for the default block, where the schematic gives 9.77 Ohm against 4.32 Ohm at 5.5 V). The string bench runs the eight kit runs of the tests (five of b44, one each of the 6-bit single stage, the binary-weighted string and b44 with long bulk blocks) two at a time in one session fixture.

One linearity run of the block must fit 15 s on the extracted netlist. The normal and loaded sweeps of the string schematic alone take 39 s to 48 s, about 21 Newton iterations a code, so the block's bench and instance count will be revisited with the decoder and the block.

The linearity bench of the block is not built yet, so its first extracted run is still to be timed (``luatap:extract:model_vs_extracted``).
