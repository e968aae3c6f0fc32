String bench
============

``luatap.stringbench`` simulates the schematic of the string (``dpp_string``, described in luatap/bulk.py) in ngspice at one condition, for given wiper switch, shunt switch and unit sizes. H is driven to VCC potential from its own source, L is held at GND and W is unloaded, so one LSB is (V(H) - V(L))/2^bits. The deck is rendered from luatap/templates/stringbench.sp.j2 and stringbench_code.sp.j2. Both runs below share one ngspice process, so the kit models are expanded once.

The deck holds the schematic cells that the string instantiates, each as luatap.netlist renders it: ``dpp_unit``, ``dpp_switch`` and ``dpp_shunt`` for b44, with ``dpp_long`` (``run(..., long=SIZE)``) where the bulk blocks are long devices. The bench takes every generator of luatap/arch.py as well: a single stage has no coarse bits and its fine code is the whole code, a binary-weighted string has no fine bits and a single tap (its junction), and a tap that is a terminal (tap0 = L of a single stage) is listed once among the subcircuit's ports.

Testbench
---------

A code source is swept over every code in one ``.dc`` sweep. Behavioural sources decode it and drive the four phase ports of every switch. A closed switch has ON at VCC and ONB at GND, an open one the reverse, and OFF always follows ONB while OFFB follows ON. The tap nets tap0 to tap15 are ports of the string, and the bench probes the selected tap by name.

Run 1 holds two sweeps. The first gives the normal operating point of every code. The second forces I_W = 10 uA into W and gives R_W.

Run 2 measures the two parts of the string on either side of the selected tap. A drive node holds the selected tap at its voltage of run 1 at the same code, through a 1000 S conductance that is switched on for that tap only, and a sense source in the drive reads the current. The drive level is set for each code by ``alter`` from the vector of run 1, so it equals the tap voltage of run 1 exactly. H and L each reach their source through a 1 mOhm resistor, which is altered to 1e15 Ohm to open that terminal. R_WL is measured with H open and R_HW with L open, each with the other terminal held at its voltage of run 1.

Results
-------

``stringbench.run`` returns one array over the codes 0 to 2^bits - 1 for each field below, with the wall time of the ngspice run and ngspice's own times.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Field
     - Definition
   * - vh, vl, vw
     - V(H), V(L) and V(W) in normal operation
   * - vtap
     - voltage of the selected tap in normal operation
   * - ih
     - current from the H source in normal operation
   * - rhl
     - V(H, L)/I(H)
   * - rw
     - (V(W) - V(tap))/I_W in the second sweep of run 1
   * - rwl
     - (V(drive) - V(L))/I(sense) with H open, and zero where the selected tap is L itself (code 0 of a single stage, where both are 0)
   * - rhw
     - (V(H) - V(drive))/I(sense) with L open

R_WL and R_HW each include the 1 mOhm of the tap conductance, which is 4e-8 of R_HL for the default block. R_WL + R_HW must equal R_HL to 1e-4. Holding W in place of the tap adds about 2 R_W to the sum, which tests/faults/stringbench_probe_w.patch plants and tests/test_stringbench.py detects.

.. list-table:: Output files, one row for each code
   :header-rows: 1
   :widths: 14 86

   * - File
     - Columns
   * - run1.txt
     - code, V(H), V(L), V(W), V(tap), I(H), then V(W) and V(tap) with I_W applied
   * - run2.txt
     - code, V(drive), V(L) and I(sense) with H open, then V(H), V(drive) and I(sense) with L open

The readers refuse a missing file, a wrong column or row count, a value that is not a number and a code column that is not 0, 1, 2 and so on in order.

Accuracy
--------

The bench sets ``reltol=1e-7``, ``vntol=1e-9``, ``itl1=1000`` and ``itl2=1000``, keeps the other tolerances and the default sparse solver, and runs under ``ngbehavior=spe`` (below). No rshunt or gshunt is used. KLU is not used, because it returned wrong figures on this string.

Newton stops once every node moves by less than reltol of its voltage plus vntol, so the V(W) of a code depends on the code that was solved before it by up to about half that tolerance. ``luatap.stringbench.directions`` sweeps normal operation up through every code and then down (luatap/templates/stringbench_updown.sp.j2) and compares V(W) code by code. ``tests/test_string.py::test_up_and_down_sweeps_agree`` holds the two sweeps within 1e-4 LSB at the three compared conditions.

.. list-table:: Upward against downward sweep, sized b44 string (4 x 32 um n, 4 x 96 um p wiper fingers, 17 x 32 um n, 17 x 96 um p shunt fingers)
   :header-rows: 1

   * - Condition
     - reltol 1e-7, vntol 1e-9 (bench)
     - reltol 1e-5, vntol 1e-6
   * - tt, 27 C, 2.7 V
     - 8.6e-6 LSB at code 203
     - 1.4e-3 LSB at code 242
   * - ss_res_high, 85 C, 2.7 V
     - 1.1e-5 LSB at code 245
     - 1.1e-3 LSB at code 229
   * - ff_res_low, -40 C, 5.5 V
     - 1.1e-5 LSB at code 166
     - 1.1e-3 LSB at code 154

The figures come from ``.venv/bin/python doc/studies/sweep_directions.py OUTDIR``, which runs ``luatap.stringbench.directions`` at each condition with the bench's options and with reltol 1e-5, two runs at a time, in about a minute. At reltol 1e-5 the two sweeps differ by up to 15 uV, within the 28 uV that Newton allows at 2.7 V, and by under 1e-6 LSB at most codes. The difference falls as reltol and vntol are tightened together, and the bench's options cost about 4 % more iterations than reltol 1e-5 (10.0 against 9.6 a code at tt, 2.7 V). The wells of the closed switches, which floated with the single-device ties and let run 2 settle in states that broke R_WL + R_HW = R_HL below reltol 1e-4 in the earlier release, are now held (cell reference), and the sum holds within 1e-5 at tt and ss_res_high at the bench's options. The reltol 1e-5 case stands as a listed miss in tests/test_string.py, because the review asked for the agreement at that tolerance.

The sum leaves a larger residue at the high supply. At ff_res_low, 5.5 V and -40 C it misses 1e-4 at code 0 (1.96e-4, ``make compare`` of this release, 1.48e-4 in the earlier release with 4 x 72 um of wiper p fingers). An operating point of the same deck at code 0 draws 26.7 nA from VCC, and the current into L exceeds the current from H by 25.8 nA. The review's probe put about 92 % of that current in the gate-induced drain leakage of the p devices of the 15 open wiper switches, whose n-wells and gates sit at VCC while their terminals lie near 0 V. In normal operation the current leaves through L. With L open it leaves through the held tap instead, so the current read at the drive is that much larger and R_HW comes out low. The current grew from about 20 nA to 26.7 nA as the wiper switch's p width went from 288 um to 384 um. The transmission-gate ties do not change the mechanism, because the p device that they add to each open switch is 1 um wide and shares its gate and n-well with the pass devices. The sum is therefore held at tt only, and the ff_res_low case stands as a listed miss in tests/test_string.py.

Run time
--------

.. list-table:: Sized b44 string, both runs in one ngspice process, one thread (``make compare`` of this release, two runs at a time)
   :header-rows: 1

   * - Condition
     - Newton iterations a code over the four sweeps
     - Whole ngspice run
   * - tt, 27 C, 2.7 V
     - 10.9
     - 20 s
   * - ss_res_high, 85 C, 2.7 V
     - 9.9
     - 19 s
   * - ff_res_low, -40 C, 5.5 V
     - 32.3
     - 56 s

The earlier release took about 21 Newton iterations a code and 71 s at tt, 2.7 V, 27 C (two sweeps of run 1 in 38.8 s, two of run 2 in 30.5 s, 1.4 s of expansion) with the single-device ties under ``ngbehavior=hs``. Expansion now takes 1.2 s to 1.5 s. The iterations at 5.5 V stay high, which the last section examines.

Simulator compatibility mode
----------------------------

luatap/ngspice.py started every run with ``set ngbehavior=hs`` before this release, and starts it with ``set ngbehavior=spe`` now. In HSPICE mode a ``.dc`` sweep solves a full operating point at every sweep point instead of starting Newton from the previous point, which doubles the iterations of the string sweeps. hs also reduces the model bins of subcircuit MOSFETs to those that fit the instance, sets wnflag (W per finger where nf is given), rounds the exponent of the power operator on a negative base and changes how ``.lib`` and ``.param`` are read. The Spectre mode ``spe`` shares the reduction of bins and the wnflag default with hs but keeps the normal sweep. doc/studies/ngbehavior.py runs the same decks under hs, hsa (hs applied to the whole netlist, as sign-off sets it for sky130), spe and no mode at all (ngbehavior unset), each on one thread, and compares every figure with hs. The decks are the switch bench (benches/switch.sp) on the schematic wiper switch (4 x 24 um n, 4 x 72 um p) at tt 27 C 2.7 V, ss 85 C 2.7 V, ff -40 C 5.5 V and sf 85 C 5.5 V, the unit resistor (2 x 5.73 um x 5.59 um res_high_po) at -40, 27 and 85 C at tt and at res high, one mismatch sample (``.option seed=1234``) of 4 instances each of the 5 V nfet (24 um and 1 um wide) and pfet (72 um and 1 um wide) at two biases and of res_high_po_5p73, the statistics of 1000 instances of the small devices, and the full b44 string bench at tt 27 C 2.7 V. The figures below come from ``taskset -c 6,7 .venv/bin/python doc/studies/ngbehavior.py OUTDIR``, which prints both tables and writes them to OUTDIR/differences.csv and OUTDIR/sweep.csv in about 6 minutes.

The switch bench leaves R_on, a difference of about 0.4 mV between two node voltages, to where each Newton run stops, so the bench is also run at a tight reltol (1e-9 at tt and ss, 1e-8 at sf and 1e-7 at ff, where the tighter ones do not converge). The whole string bench is run again at reltol 1e-6, and only run 1 is compared. The differences of V(W) are taken as a fraction of V(H) - V(L) and those of R_WL and R_HW as a fraction of R_HL. Every other difference is relative.

.. list-table:: Largest difference against ngbehavior=hs
   :header-rows: 1

   * - Figure
     - hsa
     - spe
     - unset
   * - switch R_on curve, bench tolerances
     - 0
     - 1.1e-3
     - 1.1e-3
   * - switch R_on curve, tight
     - 0
     - 2.1e-4
     - 2.1e-4
   * - switch worst R_on, tight
     - 0
     - 0
     - 0
   * - switch off leakage, bench tolerances
     - 0
     - 2.0e-4
     - 1.2e-3
   * - switch off leakage, tight
     - 0
     - 0
     - 1.1e-3
   * - switch VCC current, tight
     - 0
     - 0
     - 1.5e-2
   * - unit resistance and tempco
     - 0
     - 0
     - 0
   * - mismatch sample, Id of each instance
     - 0
     - 0
     - 0.56
   * - mismatch sample, res_high_po of each instance
     - 0
     - 0
     - 1.0e-2
   * - 1000 instances, mean and sigma
     - 0
     - 0
     - 1.9e-3 and 5.3e-2
   * - string V(W)
     - 0
     - 4.7e-5
     - 4.7e-5
   * - string R_W
     - 0
     - 3.7e-2
     - 3.7e-2
   * - string R_HL, R_WL and R_HW
     - 0
     - 8.7e-6
     - 8.5e-6
   * - string V(W), reltol 1e-6
     - 0
     - 8.2e-7
     - 8.2e-7
   * - string R_W, reltol 1e-6
     - 0
     - 2.1e-3
     - 2.1e-3

A zero means equal in every printed digit (12 for the resistor and the mismatch decks). hsa equals hs everywhere. Under spe every figure of the kit models is unchanged, and so is the mismatch sample of the same seed. What spe moves is where a sweep stops. At the tight tolerances the switch curves agree to 2.6e-6 at tt, 8e-7 at ss and 6e-9 at sf, and the 2.1e-4 left is at ff, where the sweep runs at reltol 1e-7. In the string at the bench's reltol of 1e-4, V(W) agrees to 1 nV at most codes, but at a few carry codes the two modes stop Newton at different points within its tolerance. The largest move is 126 uV (0.012 LSB) at code 192, and R_W moves by 3.7 % at code 33 (1.1 Ohm of 29.9 Ohm), which is most of the 5 % that the model is held to. At reltol 1e-6 the two modes agree to 2.2 uV and 0.2 % of R_W, and under spe run 2 still holds R_WL + R_HW = R_HL to 5.4e-6 at every code.

With ngbehavior unset, the nominal figures are also unchanged, but two figures of the kit are not. The VCC current of the switch at ss 85 C (62 pA) is 1.5 % higher and its off leakage 0.1 % higher at any tolerance, and the mismatch sample differs from the first instance on, because the random draws are taken in another order. Every mean and sigma of the 1000 instances stays within 1.8 standard errors of the hs sample, so the distributions are likely the same, but a fixed seed no longer gives the sample that sign-off draws.

.. list-table:: b44 string at tt, 2.7 V, 27 C, first sweep of 256 codes, one thread
   :header-rows: 1

   * - Mode
     - Newton iterations a code
     - Sweep
     - Whole ngspice run
   * - hs
     - 19.7
     - 9.2 s
     - 35.9 s
   * - hsa
     - 19.7
     - 11.1 s
     - 39.3 s
   * - spe
     - 9.8
     - 4.6 s
     - 23.8 s
   * - unset
     - 9.8
     - 4.3 s
     - 27.8 s

The iteration counts (``rusage totiter`` after each sweep) are the same in every run. The times vary between runs, because other jobs share the machine. Over three runs the sweep took 8.5 s to 9.2 s under hs, 9.1 s to 13.5 s under hsa and 4.1 s to 4.6 s under spe. Without any mode the model bins are not reduced, so expanding and parsing the string took 10.4 s against 2.6 s under spe and 1.8 s under hs. Over all four sweeps of the bench, hs took 17255 iterations, and spe 10612 at reltol 1e-4 and 10776 at reltol 1e-6.

The project runs under ``spe`` (``luatap.ngspice.SPICEINIT``). It changes no figure of the kit models, keeps the mismatch sample of hs and sign-off, and halves the iterations of every sweep. The sweep's own tolerance then decides V(W) and R_W at a few carry codes, so the string bench runs at the tight tolerances of the accuracy section. Sign-off runs in the same mode, because signoff/dpp.toml lists ``set ngbehavior=spe`` in its ``[spice] init``, which sign-off writes after its own hsa line.

Newton iterations of the code sweep
-----------------------------------

At tt, 27 C and 5.5 V one upward sweep of the 256 codes takes 37.3 Newton iterations a code, against 10.2 at 2.7 V. A held sweep point, where the code does not change and the solution moves by nV at most, still takes 9.8 iterations at 5.5 V and 5.0 at 2.7 V, where Newton needs two. The table below comes from ``taskset -c 6,7 .venv/bin/python doc/studies/newton.py OUTDIR``, which writes it to OUTDIR/iterations.csv in about 2 minutes. The string is the b44 string with 3 x 32 um n and 3 x 96 um p wiper fingers, 16 x 32 um n and 16 x 96 um p shunt fingers and 2 x 5.73 um x 5.59 um res_high_po units, in the deck of stringbench_updown.sp.j2 under ``ngbehavior=spe``, one thread. The held point is the cost of a point of ``dc vcode 0 0.001 0.0001`` at code 0 (the second sweep less its first point, over 10 points). The V(W) column is the largest difference from the bench at the same supply over the 256 codes, in LSB.

.. list-table:: Newton iterations at tt, 27 C, 5.5 V unless stated
   :header-rows: 1

   * - Variant
     - Held point
     - A code
     - V(W), LSB
   * - bench, 2.7 V
     - 5.0
     - 10.2
     - 0
   * - bench, 5.5 V
     - 9.8
     - 37.3
     - 0
   * - reltol 1e-4
     - 9.8
     - 36.5
     - 8.2e-3
   * - reltol 1e-3, vntol 1e-3, abstol 1e-6
     - 12.4
     - 42.5
     - 0.14
   * - bypass 0
     - 9.8
     - 37.3
     - 0
   * - pivrel 1e-2
     - 9.2
     - 37.1
     - 5.5e-6
   * - pivrel 0.5
     - 12.7
     - 33.4
     - 8.4e-6
   * - KLU
     - 12.0
     -
     -
   * - gmin 1e-10 (changes the solution)
     - 8.6
     - 29.7
     - 1.9e-2
   * - tap probes and hold network removed
     - 21.3
     - 30.4
     - 1.4e-6
   * - plain sources in place of the code decoder, no probes
     - 13.8
     -
     -
   * - shunts as ideal switches (8 Ohm)
     - 8.0
     - 20.5
     - 0.10
   * - wiper switches as ideal switches (40 Ohm)
     - 3.4
     - 7.4
     - 8.2e-4
   * - every switch ideal
     - 2.0
     - 4.1
     - 0.10
   * - two sweep points a code (code rounded down, step 0.5)
     - 9.3
     - 59.4
     - 6.8e-6
   * - one wiper switch alone, closed or open, A at 1.5 mV, 2.75 V or 5.4 V
     - 2.8 to 3.4
     -
     -
   * - one 32 um nfet, every terminal on a source
     - 2.0 to 2.6
     -
     -

The count is not set by the tolerances. Between reltol 1e-7 and 1e-4 the held point stays at 9.8 iterations, and with reltol, vntol and abstol all loosened by three to six decades it rises to 12.4, while the solution moves by 0.14 LSB. Bypass has no effect. The node and current tests of NIconvTest and the device tests of BSIM4 all scale with these tolerances, so the extra iterations most likely come from the noncon count that a device raises by itself in its load, when DEVpnjlim or the rbodymod junction limits of b4ld.c clip a step, and which no option turns off.

The count belongs to the kit MOSFETs. With every switch ideal the string converges in the minimum of two iterations a held point and 4.1 a code. The 16 wiper switches alone (shunts ideal) take 8.0 and 20.5, the shunts alone 3.4 and 7.4, and each part adds to the other. One switch alone takes about three iterations a held point in either state at any terminal voltage, and one transistor whose terminals all sit on sources still takes up to 2.6. The behavioural code decoder is not the cause, because plain sources at code 0 took more iterations (13.8) than the decoder did. The count is also sensitive to details that do not touch the devices. Removing the tap probes and the hold network doubles the held point and saves 18 % of the code sweep, and the pivot threshold and KLU move the held point by up to 30 % either way. KLU also needed 2217 iterations for the first operating point, against 22 with the default solver.

The MODEINITPRED predictor of the sweep is not what makes a code step expensive. It extrapolates every device voltage from the last two points, which is wrong after a code step, but a sweep that visits every code twice (so that every code step starts from two equal points) costs 59.4 iterations a code, 22 more than the bench.

None of the options tried meets 8 iterations a code at 5.5 V. Of those that keep V(W) within 1e-5 LSB, pivrel 0.5 saves 10 % of the code sweep but costs 30 % more at a held point, so the bench keeps its options. The tap probes and the hold network are needed by run 2 of stringbench.sp.j2, but a sweep that reads V(W) only can do without them, which saved 18 % here with V(W) within 1.4e-6 LSB. The remaining iterations can only be located in a build of ngspice that reports the non-converged node and the device that raised noncon at each iteration.
