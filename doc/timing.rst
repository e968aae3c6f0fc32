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
   * - string bench, b44 string schematic (560 kit MOSFET instances, 992 resistors), both runs in one ngspice process, tt, 27 C, 2.7 V
     - 71.0 s (expansion 1.4 s, run 1 38.8 s, run 2 30.5 s)
     - ``luatap.stringbench`` on one core, see the string bench reference
   * - the same bench on the extracted shunt (three instances of 46 devices and 2574 wiring resistors each), tt, 27 C, 2.7 V
     - 27.7 s to 35.2 s (three repeats)
     - the project's ngspice runner on the extracted 21-finger shunt of ``make``
   * - the same bench on the schematic shunt
     - 1.8 s to 2.3 s (three repeats)
     - the project's ngspice runner
   * - ``make`` with no .venv and no build (install, characterisation at 30 conditions, sizing of both switches with two layout passes each, layouts)
     - 12 min 56 s
     - worktree with shared/ beside it, 8 cores, ``JOBS=3``
   * - ``make test`` after it (318 tests)
     - 1 min 7 s
     - the same worktree
   * - spec check of ``signoff run``, 25 switch runs on the extracted switch
     - 55 s (2 cores)
     - the CI run below
   * - the whole of .ci/run with no .venv and no build (install, sizing with layout passes, layouts, 318 tests, ``signoff run``)
     - 23 min 5 s
     - worktree with shared/ beside it, empty HOME, limited to 2 cores with taskset

Most of ``make`` is the shunt's two extracted passes, each 30 runs of the bench on the extracted shunt, which is judged at both supplies. The 5.5 V half of them never set the worst R_on of the default block (5.63 Ohm at 5.5 V against 10.72 Ohm at 2.7 V).

The linearity bench of the block is not built yet, so its first extracted run is still to be timed (``luatap:extract:model_vs_extracted``).
