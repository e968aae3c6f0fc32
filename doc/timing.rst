Run times
=========

The table gives the measured wall time of each run of this release. The run budget of the block allows 3 s for one switch or tempco run and 15 s for one linearity run on the extracted block.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Where it was measured
   * - switch bench, one ngspice run on the extracted switch (three instances of 20 devices and 592 wiring resistors each), tt, 27 C, 2.7 V
     - 5.8 s to 6.3 s (three repeats)
     - the project's ngspice runner on the extracted switch of the CI run below, 4-finger switch
   * - the same bench on the schematic
     - 0.8 s to 1.1 s (three repeats)
     - the project's ngspice runner
   * - string bench, b44 string schematic (560 kit MOSFET instances, 992 resistors), both runs in one ngspice process, tt, 27 C, 2.7 V
     - 71.0 s (expansion 1.4 s, run 1 38.8 s, run 2 30.5 s)
     - ``luatap.stringbench`` on one core, see the string bench reference
   * - ``make`` from a clean clone (characterisation at 30 conditions, sizing with two layout passes, layouts)
     - 1 min 49 s
     - clean clone with shared/ beside it, 8 cores, ``JOBS=4``
   * - ``make test`` after it (279 tests)
     - 51 s
     - the same clone
   * - spec check of ``signoff run``, 25 switch runs on the extracted switch
     - 64 s (2 cores)
     - the CI run below
   * - the whole of .ci/run from a clean clone (install, sizing with layout passes, layouts, 279 tests, ``signoff run``)
     - 4 min 53 s
     - clean clone with shared/ beside it, empty HOME, limited to 2 cores with taskset

The linearity bench of the block is not built yet, so its first extracted run is still to be timed (``luatap:extract:model_vs_extracted``).
