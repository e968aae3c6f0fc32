Wiper-voltage model
===================

The model predicts the linearity figures of the string from the sized cells without a circuit simulation. It is the model of the reference thesis ("Digital Potentiometers with Improved Performances with Applications in Audio-Video Systems", section 6.2), where the wiper voltage of the bulk architecture is written through the on-resistance of the switches that short parts of the H to L path and the deviation of the unit resistor in each stage, extended by the wiring of the wiper stage (section 6.5 of the same thesis, where a 3.4 Ohm wire between two wiper-stage units gave a step in the measured DNL).

The string
----------

The bulk string is described once in luatap/bulk.py. The description gives the model its network and gives luatap/templates/dpp_string.spice.j2 the SPICE subcircuit ``dpp_string``, so the two views cannot drift apart. From L to H the string holds the lower shunt zone, the wiper stage and the upper shunt zone.

luatap/arch.py describes the two other architectures of the plan in the same terms, and the ranking (doc/ranking.rst) runs all of them through the same model:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Generator
     - String
   * - ``bulk.b_string(f, c)``
     - the bulk string above for any split, f from 2 to 6 in the ranking. With ``long=True`` every bulk block is 2^k long devices of 2^f R0 (the cell ``dpp_long``, the unit's circuit at the length from ``bulk.long_size``: as many devices of the unit's width as the unit has, each as long as makes 2^f R0 at res nom, tt and 27 C) in place of 2^f 2^k units
   * - ``arch.ss_string(bits, lead_ohm=0)``
     - single stage: 2^bits units from L to H and a ``dpp_switch`` from every tap to W, tap j the net below unit j, so tap0 is L itself unless a lead resistance from L is given
   * - ``arch.bw_string(bits, wiper_ohm)``
     - binary weighted: a lower chain of blocks R0 x {1, ..., 2^(bits-1)} from L to the junction (tap0), smallest next to L, shunt k closed while bit k is 0, an upper chain from the junction, largest first, shunt k closed while bit k is 1, and one fixed unit to H, so 256 of the 511 units are active at every code. W leaves the junction through ``wiper_ohm`` of wiring, which must be positive because the junction is the tap

``dpp_long`` exists for the ranking and the model comparison only. The block of the default specification builds its bulk blocks from units.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Content
   * - lower shunt zone
     - bulk blocks of 2^f x 2^k units for k = 0 to c - 1, the smallest next to L, each bridged by a ``dpp_shunt`` that is closed while code bit f + k is 0
   * - wiper stage
     - 2^f units from tap0 upwards, with a ``dpp_switch`` from every tap to W that is closed while the fine code equals its tap number
   * - upper shunt zone
     - the same blocks in mirror order, the smallest next to H, each shunt closed while code bit f + k is 1
   * - wiring
     - one resistance for each wiper-stage segment, between a unit and the tap above it (zero for the schematic block)

The smallest blocks sit next to the terminals, so the shunts that stay closed at most codes sit near the rails, where the gate drive is strongest. Terminal A of a shunt is its side nearer L, and terminal A of a wiper switch is its tap.

The default specification (8 bits, ``block.fine_bits`` 4) gives the b44 string below, listed from L to H under the instance names of the rendered ``dpp_string``. Unit ``XRl0_0`` and shunt ``XSL0`` touch L, and unit ``XRh0_15`` and shunt ``XSU0`` touch H.

.. list-table:: The b44 string of the default specification from L to H
   :header-rows: 1
   :widths: 8 14 6 22 15 23 12

   * - Position
     - Part
     - Units
     - Unit instances
     - Switch
     - Phase ports
     - Closed while
   * - 1
     - lower block 0
     - 16
     - ``XRl0_0`` to ``XRl0_15``
     - ``XSL0``
     - lon0, lonb0, loff0, loffb0
     - D4 = 0
   * - 2
     - lower block 1
     - 32
     - ``XRl1_0`` to ``XRl1_31``
     - ``XSL1``
     - lon1, lonb1, loff1, loffb1
     - D5 = 0
   * - 3
     - lower block 2
     - 64
     - ``XRl2_0`` to ``XRl2_63``
     - ``XSL2``
     - lon2, lonb2, loff2, loffb2
     - D6 = 0
   * - 4
     - lower block 3
     - 128
     - ``XRl3_0`` to ``XRl3_127``
     - ``XSL3``
     - lon3, lonb3, loff3, loffb3
     - D7 = 0
   * - 5
     - wiper stage
     - 16
     - ``XRW_0`` to ``XRW_15``
     - ``XSW0`` to ``XSW15``
     - won\ *j*, wonb\ *j*, woff\ *j*, woffb\ *j*
     - D[3:0] = *j*
   * - 6
     - upper block 3
     - 128
     - ``XRh3_0`` to ``XRh3_127``
     - ``XSU3``
     - uon3, uonb3, uoff3, uoffb3
     - D7 = 1
   * - 7
     - upper block 2
     - 64
     - ``XRh2_0`` to ``XRh2_63``
     - ``XSU2``
     - uon2, uonb2, uoff2, uoffb2
     - D6 = 1
   * - 8
     - upper block 1
     - 32
     - ``XRh1_0`` to ``XRh1_31``
     - ``XSU1``
     - uon1, uonb1, uoff1, uoffb1
     - D5 = 1
   * - 9
     - upper block 0
     - 16
     - ``XRh0_0`` to ``XRh0_15``
     - ``XSU0``
     - uon0, uonb0, uoff0, uoffb0
     - D4 = 1

In the wiper stage *j* is the tap number, and wiper switch *j* joins tap\ *j* to W.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Port
     - Direction
     - Description
   * - H, L
     - analog
     - string terminals
   * - W
     - analog
     - wiper
   * - tap0 to tap15
     - analog
     - wiper-stage taps, probed by the benches (2^f taps in general)
   * - lon\ *k*, lonb\ *k*, loff\ *k*, loffb\ *k*
     - input
     - gate and bulk-tie phases of lower shunt k
   * - won\ *j*, wonb\ *j*, woff\ *j*, woffb\ *j*
     - input
     - gate and bulk-tie phases of wiper switch j
   * - uon\ *k*, uonb\ *k*, uoff\ *k*, uoffb\ *k*
     - input
     - gate and bulk-tie phases of upper shunt k
   * - VCC, GND
     - supply
     - wells and substrate of the switches and resistors

The phases are ports because the decoder is a cell of its own. The benches drive them from the code.

Network and solution
--------------------

Every unit resistor is its own branch. Its value at a condition comes from the resistor model of the kit (luatap/resistor.py) at the process, resistor corner and temperature of the condition, multiplied by one plus the deviation of its stage (stages ``lower0`` to ``lower3``, ``wiper`` and ``upper0`` to ``upper3`` for b44). With a seed the model also draws every physical device of every unit from the kit's mismatch coefficients, so a unit of two devices has the sigma_u of the cell reference. A long device of a bulk block is drawn the same way at its own length. The network is folded twice. First every chain between the nets that a switch, a terminal or a tap touches becomes one branch. Then each code keeps only the terminals, its selected tap and the two ends of each switch that is closed at that code, and the branches between them are summed again. This is exact, because an inner net of a chain joins nothing else at that code. b44 keeps at most 11 nodes at a code and the 8-bit single stage 4, so all codes of every generator are solved together in NumPy, and the ranking solves its 12 candidates at 30 conditions with 1000 mismatch samples each in under a minute (doc/timing.rst). ``model.Network(..., codes=...)`` keeps only some codes, which the ranking's mismatch samples use for the four codes that the carry step needs.

Every closed switch is a conductance of 1/R_on, where R_on is read from a characterised R_on(V_A) curve at the same condition, at the voltage of the switch's own terminal A. The curves come from one of two sources. On the schematic source the model reads the curve of the schematic wiper switch and scales it as 1/W_n to every switch. On the extracted source it reads the curve of each extracted cell (``dpp_switch`` for the wiper switches, ``dpp_shunt`` for the shunts), characterised from BUILD/extracted at the same 30 conditions, at that cell's own width, because the wiring and contacts of a cell do not scale with its width. An extracted cell whose pass fingers and dummies differ from the size report is refused, so a netlist left from another size cannot stand in. ``luatap size`` predicts on the extracted source, because its layout passes leave the extracted cells in the build, and on the schematic source with ``--schematic-only``. ``luatap predict --curves schematic|extracted|auto`` takes either (auto, the default, is the extracted source where the build holds both cells), and both commands print the source on a line of its own, which the size report keeps as ``prediction.source``. Open switches are left out. The node voltages of all codes are solved together by nodal analysis in NumPy. Because R_on depends on the node voltage, the solution is repeated with the R_on of the last pass until no node moves by more than 1 nV. A 1 uV limit would leave the two parts of the string up to the slope of R_on(V) times 1 uV apart, which a steep curve turns into 1e-8 of R_HL against the 1e-9 of the sum. The pass count is limited to 30, and a solution that does not settle raises an error. The three other solutions below start from the normal operating point. Four passes settle every condition of the default block. A curve is refused unless its V_A sweep reaches both rails and R_on is positive throughout.

Four solutions are made at each condition.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Solution
     - Sources
     - Figures
   * - normal operation
     - H at VCC, L at GND, W unloaded
     - V(W), V(tap selected), I(H), R_HL = V(H,L)/I(H)
   * - wiper loaded
     - as above with 10 uA forced into W
     - R_W = (V(W) - V(tap selected))/10 uA
   * - lower part
     - L at GND and the selected tap at its normal voltage, H open
     - R_WL = V(tap, L) over the current into the tap, and zero where the selected tap is L itself (code 0 of a single stage)
   * - upper part
     - H at VCC and the selected tap at its normal voltage, L open
     - R_HW = V(H, tap) over the current out of H

The definitions of INL, DNL, ZSE and FSE are those of the potentiometer specification, with one LSB of (V(H) - V(L))/2^bits and the endpoint line through codes 0 and 2^bits - 1. luatap/linearity.py computes them once for the model and for the ngspice bench alike.

Invariants
----------

Three invariants tie the model to ngspice. The ngspice side is the string's schematic in luatap/stringbench.py, with all codes in one ``.dc`` sweep of a code source that drives the phases.

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - Invariant
     - Limit
     - Where it is held
   * - V(W) rises with every code
     - every step above zero
     - the model at every locked condition, ngspice at tt (2.7 V, 27 C), ss_res_high (2.7 V, 85 C) and ff_res_low (5.5 V, -40 C)
   * - R_WL + R_HW = R_HL
     - 1e-9 relative in the model, 1e-4 in ngspice
     - the model at every locked condition, ngspice at tt
   * - model against ngspice
     - V(W) within 0.05 LSB, R_W within 5 % and R_HL within 1 % at every code, with V(H) and V(L) equal
     - the three ngspice conditions above

V(W) is a ratio and hardly moves when every unit is off by the same fraction, so a model at the wrong resistor corner would pass on V(W) and R_W alone. R_HL is therefore compared as well. The sum is measured with two-terminal sources on either side of the selected tap, because the quotient form (V(tap) - V(L))/I(H) + (V(H) - V(tap))/I(H) is an identity. Holding W in place of the tap adds R_W to each part, and planted bugs that do so in the model and in the bench must fail the sum. Two further planted bugs in the model, R_on doubled and H and L swapped, must fail the comparison. Each planted bug is a patch in tests/faults/ that the tests apply to a copy of the package.

The wire effect is checked against the hand calculation of section 6.5 of the thesis. One 3.4 Ohm wire between wiper-stage unit 5 and tap 6 adds 3.4 Ohm/R0 to the DNL of every code 16k + 6, in the model and in ngspice within 10 % (``tests/test_string.py::test_wire_step_against_the_hand_calculation``).

Listed miss
-----------

The ngspice sum at ff_res_low, 5.5 V and -40 C misses 1e-4 at code 0 (1.95e-4 in the ``make compare`` run below, 1.96e-4 and 1.48e-4 in the two earlier releases). At 5.5 V about 27 nA flows from VCC into the string at code 0 (26.7 nA in an operating point of the same deck), most of it gate-induced drain leakage of the p devices of the 15 open wiper switches, whose n-wells and gates sit at VCC while their terminals lie near 0 V. In normal operation it leaves through L. With L open it leaves through the held tap, so R_HW comes out low at code 0, where the model and the normal-operation R_HL agree with ngspice to 2e-6. The current grew with the wiper switch's p width (288 um to 384 um), and the p dummies of this release, whose gates also sit at VCC in an open switch, keep the width at 375 um (225 um of pass fingers and 150 um of dummies), and the transmission-gate ties, which add a 1 um p device to each open switch, do not change the mechanism (string bench reference). The case stays in tests/test_string.py as an expected failure (``test_ngspice_sum_holds_at_ff_res_low``) and does not fail CI. The model leaves this leakage out.

Predicted figures of the default block
--------------------------------------

The figures below are from the ``luatap size`` run of specs/dpp_50k.toml on this release (the size step of ``make``), with the wiper switch of one 74.92 um n and three 74.92 um p fingers, the shunt of five 97.88 um n and fifteen 97.88 um p fingers and the unit of two 5.73 um x 5.59 um res_high_po devices. They are on the extracted switch curves at the 30 conditions of the specification.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Figure
     - Predicted worst
     - Condition and code
   * - INL
     - 0.045 LSB
     - ff_res_low, 85 C, 2.7 V, code 143
   * - DNL
     - 0.071 LSB
     - ff_res_low, 85 C, 2.7 V, code 128 (the 127 to 128 carry)
   * - ZSE
     - 0.153 LSB
     - ff_res_low, 85 C, 2.7 V
   * - FSE
     - 0.154 LSB
     - ff_res_low, 85 C, 2.7 V
   * - R_W
     - 68.8 Ohm
     - ss_res_high, 85 C, 2.7 V, code 163
   * - R_HL
     - 41.71 kOhm to 58.18 kOhm
     - ff_res_low, -40 C, 5.5 V, code 112, and ss_res_high, 85 C, 2.7 V, code 160

ZSE and FSE are worst at ff_res_low, where R0 is lowest against the shunts. On the schematic curves the same run would predict an R_W of 65.7 Ohm, the schematic wiper switch's worst R_on, against the 68.8 Ohm of the extracted one.

The model against ngspice
-------------------------

``make compare`` of this release ran the string's schematic in ngspice at the three conditions and the model on the same sizes. The string holds 464 kit MOSFET instances (16 wiper switches of 14 and 8 shunts of 30, each with its dummy fingers and the transmission-gate ties of the cell reference) and 992 resistors.

.. list-table::
   :header-rows: 1

   * - Condition
     - V(W), largest difference
     - R_W, largest difference
     - R_HL, largest difference
     - smallest V(W) step
     - worst (R_WL + R_HW - R_HL)/R_HL in ngspice
   * - tt, 27 C, 2.7 V
     - 0.0003 LSB at code 61
     - 0.031 % at code 163
     - 6.7e-6 at code 255
     - 0.973 LSB
     - 8.7e-6 at code 0
   * - ss_res_high, 85 C, 2.7 V
     - 0.0034 LSB at code 128
     - 0.022 % at code 170
     - 2.9e-5 at code 143
     - 0.972 LSB
     - 9.5e-6 at code 0
   * - ff_res_low, -40 C, 5.5 V
     - 0.0012 LSB at code 21
     - 0.150 % at code 0
     - 7.5e-6 at code 255
     - 0.982 LSB
     - 1.95e-4 at code 0 (listed miss above)

``make bench-model`` on the earlier release (single-device ties under ``ngbehavior=hs``), limited by taskset to two cores while two other string runs shared the machine, timed the model over 256 codes at all 30 conditions in 1.30 s (43.2 ms a condition) against 149.7 s for one ngspice run of the string at tt, -40 C, 2.7 V with both runs (73.3 s for the normal and loaded sweeps, 74.4 s for the two part sweeps). The model is therefore about 3460 times faster for each condition. The release before the per-code folding took 104 ms a condition on the same bench, against 91.4 s for an ngspice run on a quieter machine.

The model against the extracted cells
-------------------------------------

Each comparison pairs like with like. ``make compare`` holds the model on schematic curves to the string of schematic cells, and ``make compare-extracted`` (``python -m luatap.compare --source extracted``, in CI) holds the model on extracted curves to a string deck of the extracted ``dpp_switch``, ``dpp_shunt`` and ``dpp_unit`` cells at ss_res_high, 85 C, 2.7 V and tt, 27 C, 2.7 V. V(W) must agree within 0.05 LSB and R_W within 5 % at every code. The string deck drops the extracted capacitors, which change no DC solution (V(W) moves by less than 1e-8 V without them), and keeps every wiring resistor. R_HL is printed but not judged, because the model's units are the kit resistor alone, without the contacts and straps of the extracted unit.

.. list-table:: ``make compare-extracted`` of this release
   :header-rows: 1

   * - Condition
     - V(W), largest difference
     - R_W, largest difference
     - R_HL, largest difference (not judged)
   * - tt, 27 C, 2.7 V
     - 0.0018 LSB at code 255
     - 0.11 % at code 178
     - 1.45 % at code 63
   * - ss_res_high, 85 C, 2.7 V
     - 0.0042 LSB at code 128
     - 1.02 % at code 1
     - 1.24 % at code 31

The model on schematic curves misses the same extracted strings by 37 % to 40 % in R_W while V(W) still agrees within 0.03 LSB (the earlier release's extracted cells, 4 x 32 um and 17 x 32 um without dummies), so V(W) alone cannot tell the switch curves apart and R_W is the figure that holds the source. The R_HL of the extracted string lies 1.2 % to 1.5 % above the model's, about 2.7 Ohm on each 194.7 Ohm unit, which the block's own comparison will have to carry.

The other generators
--------------------

The three invariants hold on every generator at tt, 2.7 V and 27 C. In the model they run on the 8-bit single stage, the binary-weighted string and every bulk split from b26 to b62 with units and with long bulk blocks (``tests/test_arch.py::test_model_invariants_hold_on_every_generator``). In ngspice the single stage is built at 6 bits by the same generator, because 256 wiper switches are 3072 kit MOSFET instances. ``make compare`` on this release ran the three with the sized switches and the budget's 4.9 Ohm of wiring from the BW junction to W.

.. list-table::
   :header-rows: 1

   * - String
     - ngspice run
     - V(W), largest difference
     - R_W, largest difference
     - R_HL, largest difference
     - smallest V(W) step
     - worst sum residue, ngspice and model
   * - ss6 (64 switches, 896 instances)
     - 13 s
     - 4e-5 LSB at code 12
     - 0.029 % at code 44
     - 4.7e-6 at code 0
     - 1.000 LSB
     - 4.1e-6 and 6e-14
   * - bw8 (16 shunts, 480 instances)
     - 40 s
     - 0.0002 LSB at code 128
     - 1e-8 at code 226
     - 5.1e-6 at code 128
     - 0.972 LSB
     - 5.6e-6 and 7e-12
   * - b44 long (464 instances)
     - 16 s
     - 0.0003 LSB at code 61
     - 0.031 % at code 163
     - 6.7e-6 at code 255
     - 0.973 LSB
     - 8.7e-6 and 6e-12

The long bulk blocks agree with ngspice as closely as the units do, so the resistor model carries the heads of a long device as the kit does. The CI tests repeat these runs with smaller shunts in the binary-weighted string (4 fingers) to keep the run short (``tests/test_arch.py``).

Two hand calculations check the new generators. With flat switch curves the model's DNL of the binary-weighted string at the 127 to 128 step equals the closed form of the two chains to 1e-9, and lies within 5 % of six closed shunts over R0, the change from one closed lower shunt to seven. The single stage has no end error without wiring, and with a lead of R ohms from L its ZSE is 256 R/(256 R0 + R) (``tests/test_arch.py``). The carry step of b44 with long bulk blocks at 85 C follows (16 r - 15) 255/(240 r + 15) - 1 to 0.1 %, where r is the long device's ratio to 16 units from the head share and the body's tempco.
