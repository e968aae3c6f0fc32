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

The bench sets ``reltol=1e-4``, ``itl1=1000`` and ``itl2=1000`` and keeps the other tolerances and the default sparse solver. KLU is not used, because it returned wrong figures on this string. The table compares runs of the b44 string at tt, 2.7 V and 27 C (4 x 24 um n and 4 x 72 um p wiper fingers, 21 x 24 um n and 21 x 72 um p shunt fingers, 2 x 5.73 um x 5.59 um res_high_po units) with the chosen options.

.. list-table:: Largest change against the chosen options
   :header-rows: 1

   * - Options
     - V(W)
     - R_W
     - R_HL
     - R_WL, R_HW
     - worst (R_WL + R_HW - R_HL)/R_HL
   * - chosen
     - 0
     - 0
     - 0
     - 0
     - 5.2e-6
   * - abstol 1e-14
     - 0
     - 0
     - 0
     - 0
     - 5.2e-6
   * - reltol 1e-3
     - 0.33 uV
     - 14 mOhm
     - 3.4 mOhm
     - 1.2 mOhm
     - 5.2e-6
   * - reltol 1e-5
     - 2.4 nV
     - 1.4 mOhm
     - 6.7 mOhm
     - 5.5 Ohm
     - 1.1e-4
   * - reltol 3e-5
     - 1.7 nV
     - 1.4 uOhm
     - 5.9 mOhm
     - 6.4 Ohm
     - 1.3e-4

Run 1 does not move under the tighter options, but run 2 broke the sum at 96 codes (reltol 1e-5) and 162 codes (reltol 3e-5) of 256. The likely cause is the wells of closed switches. The on-state tie of a closed switch has no gate drive where terminal A lies near the rail that drives its gate (the n tie near H, the p tie near L), so that well floats and is held only by junction leakage and gmin. Newton converges slowly on those nodes, and at tight tolerances a sweep can settle in a state that is not a solution. In a sweep of run 1 at reltol 1e-6 such a state drew up to 6.7 nA more from H than reached L (0.4 nA otherwise). An operating point given that state as its node set returned to the normal one.

The sum leaves a larger residue at the high supply. At ff_res_low, 5.5 V and -40 C it misses 1e-4 at code 0 (1.48e-4, ``make compare``), and tighter or looser reltol and a gmin of 1e-15 leave it within 5 % of that. An operating point at code 0 shows the cause. About 20 nA flows from the VCC source into the lower shunt zone at -40 C and at 27 C alike, which in normal operation leaves through L. With L open it leaves through the held tap instead, so the current read at the drive is that much larger and R_HW comes out about 6 Ohm low. The sum is therefore held at tt only, and the ff_res_low case stands as a listed miss in tests/test_string.py.

Run time
--------

.. list-table:: b44 string at tt, 2.7 V, 27 C, 560 kit MOSFET instances and 992 resistors, one thread
   :header-rows: 1

   * - Step
     - Time
   * - loading, subcircuit expansion and parsing
     - 0.28 s, 1.36 s and 0.48 s
   * - run 1, two sweeps of 256 codes
     - 38.8 s
   * - run 2, two sweeps of 256 codes
     - 30.5 s
   * - whole ngspice run
     - 71.0 s

The sweeps take about 21 Newton iterations a code at 3.1 ms each, 70 % of it in loading the kit MOSFET models. A second ngspice process for run 2 would add its own loading, expansion and parsing, about 2.1 s.
