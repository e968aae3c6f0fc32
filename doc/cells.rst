Switch and unit resistor cells
==============================

The potentiometer is built from two central cells. ``dpp_switch`` is the bidirectional wiper and shunt switch, and ``dpp_unit`` is the unit resistor R0 of the string. Both are sized by ``luatap size`` from specs/dpp_50k.toml, netlisted from luatap/templates/ and laid out by luatap/layout/.

Switch (dpp_switch)
-------------------

The switch is a transmission gate of nfet_g5v0d10v5 and pfet_g5v0d10v5 at L = 0.5 um with W_p = 3 W_n. The n device sits in an isolated p-well (net BN) inside a deep n-well at VCC, and the p device in its own n-well (net BP). When the switch is on, two small tie transistors inside the switched wells connect BN and BP to terminal A, so V_BS stays near zero. When it is off, a GND tie in the substrate pulls BN to GND and a VCC tie in a separate VCC n-well pulls BP to VCC. Each off-state tie reaches its well tap only through its drain, because a tie placed inside a switched well would forward-bias its source against that well.

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Port
     - Direction
     - Description
   * - A, B
     - analog
     - switch terminals, anywhere from GND to VCC, with the on-state bulk ties on A
   * - ON, ONB
     - input
     - gate phases, ON high and ONB low close the switch
   * - OFF, OFFB
     - input
     - bulk-tie phases, OFF high and OFFB low tie BN to GND and BP to VCC
   * - VCC
     - supply
     - 2.7 V to 5.5 V, deep n-well and the VCC tie's well
   * - GND
     - supply
     - ground and substrate

In steady state OFF equals ONB and OFFB equals ON. The decoder drives the two pairs from non-overlapping phases, so that the bulk ties release before the pass devices close and the pass devices open before the bulk ties return.

Sizing
~~~~~~

The characterisation step runs benches/switch.sp on the schematic at every locked corner and at every temperature and supply of the ``switch_ron`` and ``switch_ioff`` rows (20 conditions). The bench forces 10 uA from B to A and sweeps V_A from GND to VCC in 4 mV steps, with the ties in place. It then holds B at GND and at VCC with the switch open and prints the largest terminal current. The tool first characterises a 40 um reference switch, scales R_on as 1/W to the wiper target of 70 Ohm, rounds up to whole 24 um fingers and characterises the result again.

The schematic size is then laid out, extracted with ``signoff extract`` (``parasitics = "rc"``) and characterised again over the 15 conditions of the ``switch_ron`` row. Magic's extraction adds about 16 Ohm at the contacts of the outermost fingers (see the layout reference), so the 3-finger switch that meets 70 Ohm on the schematic reaches 84.7 Ohm extracted. The tool adds fingers in proportion to the excess, at least one a pass and at most four passes, until the extracted switch meets the target.

.. list-table:: Sizing figures (``luatap size`` on the default specification)
   :header-rows: 1

   * - Figure
     - Value
   * - reference switch, W_n = 40 um, worst R_on, schematic
     - 123.3 Ohm at ss_res_high, 85 C, 2.7 V
   * - first size, W_n = 3 x 24 um, worst R_on
     - 68.5 Ohm schematic, 84.7 Ohm extracted
   * - chosen size
     - W_n = 4 x 24 um, W_p = 12 x 24 um, ties 1 um
   * - predicted worst R_on of the chosen size (reference scaled as 1/W)
     - 51.4 Ohm
   * - worst R_on of the chosen size, schematic
     - 51.4 Ohm at ss_res_high, 85 C, 2.7 V, V_A = 1.84 V
   * - worst R_on of the chosen size, extracted
     - 60.5 Ohm at ss_res_high, 85 C, 2.7 V (also ``signoff run``, ``switch_ron``)
   * - worst off-leakage of the chosen size, extracted
     - 23.5 nA at sf, 85 C, 5.5 V (``signoff run``, stretch row ``switch_ioff``)
   * - cell area
     - 777.14 um2 (``signoff run``)

The wider switch misses the 22 nA off-leakage stretch row, which the 3-finger switch met (17.9 nA). The leakage grows with the drawn width, so the binding R_W budget was given priority. A dummy gate at the outer fingers would let the 3-finger switch meet both.

The crossing runs of ``make crossings`` (schematic, outside CI) add the conditions that the locked corners do not combine. None of them exceeds the locked worst case.
.. list-table:: Crossing runs (``make crossings``, schematic, chosen size)
   :header-rows: 1

   * - Condition
     - Process
     - VCC (V)
     - T (C)
     - Worst R_on (Ohm)
     - Off-leakage (A)
   * - slow, cold, high supply
     - ss, res high
     - 5.5
     - -40
     - 15.9
     - 6.9e-10
   * - slow, hot, high supply
     - ss, res high
     - 5.5
     - 85
     - 22.7
     - 2.2e-9
   * - fast, hot, low supply
     - ff, res low
     - 2.7
     - 85
     - 40.9
     - 3.9e-9
   * - fast, cold, high supply
     - ff, res low
     - 5.5
     - -40
     - 15.1
     - 8.3e-10
   * - sf, cold, low supply
     - sf
     - 2.7
     - -40
     - 41.5
     - 3.7e-11
   * - fs, hot, high supply
     - fs
     - 5.5
     - 85
     - 22.4
     - 2.0e-9
   * - slow transistors, low resistors
     - ss, res low
     - 2.7
     - 85
     - 51.4
     - 8.0e-10
   * - fast transistors, high resistors
     - ff, res high
     - 2.7
     - -40
     - 35.6
     - 3.6e-11

Unit resistor (dpp_unit)
------------------------

The unit holds ``parallel`` devices of one kit resistor in parallel between P and N, with their bodies on GND, inside a GND p-tap ring. The resistor is the specification's ``resistor.device``, either sky130_fd_pr__res_high_po (325 Ohm/sq) or sky130_fd_pr__res_xhigh_po (2000 Ohm/sq), at one of the kit's drawn widths. Each device is the kit's sized subcircuit of that width (for example sky130_fd_pr__res_xhigh_po_5p73) with a drawn length of at least 0.5 um on the 0.01 um grid.

The tool picks the fewest devices and then the smallest footprint whose mismatch sigma meets the specification's 0.6 %. Device count comes first because every resistor is a kit subcircuit in the extracted block, and ngspice spends most of a run parsing those. For the default specification (res_high_po) a single device of any drawn width fails the sigma limit, and two 5.73 um devices meet it.

R0 is centred so that R_HL has equal margins to both limits of the 40 kOhm to 60 kOhm row over the resistor corners (low, nominal and high sheet and head resistance) and -40 C to 85 C, with the four closed shunt switches counted at the 11 Ohm of the error budget.

.. list-table:: res_high_po unit of the default specification (``luatap size``, kit model equations, and the tests named)
   :header-rows: 1

   * - Figure
     - Value
   * - devices
     - 2 x w 5.73 um, l 5.57 um
   * - R0, tt, 27 C
     - 194.13 Ohm (ngspice on the schematic and on the extracted netlist: 194.13 Ohm)
   * - sigma_u, predicted
     - 0.357 %
   * - sigma_u, 30 seeded ngspice samples at tt
     - 0.349 % (``tests/test_unit.py::test_sigma_u_matches_mismatch_run``)
   * - R_HL over resistor corners and temperature
     - 42.0 kOhm to 58.0 kOhm, 49.74 kOhm nominal

Resistor model
~~~~~~~~~~~~~~

``luatap.resistor`` holds one ``Model`` per device, with the equations and coefficients of the kit's continuous models (models_resistors.spice, parameters_res_{low,nom,high}.spice, models_global.spice, and the poly CD bias of parameters_fet_*.spice). W and L are the drawn width and length in um, and W_e is the effective width.

.. list-table:: Kit model of the two resistors
   :header-rows: 1

   * - Term
     - res_high_po
     - res_xhigh_po
   * - body sheet resistance, res low, nom, high
     - 277, 325, 370 Ohm/sq
     - 1700, 2000, 2300 Ohm/sq
   * - W_e
     - W - 0.001 um + 2 x poly CD bias (+5.5 nm at ss, -5.5 nm at ff)
     - W - 0.056 um
   * - body length
     - L + 0.247 um
     - L - 0.0592 um
   * - heads
     - one element of 345.83 / (W_e + 0.1558) Ohm
     - two of 188.2 / (W_e + 1.41) Ohm each
   * - head factor, res low, nom, high
     - 0.875, 1, 1.125
     - 0.875, 1, 1.125
   * - body tempco
     - tc1 = 0.514e-3, tc2 = 1.22e-6 from 30 C
     - tc1 = -1.47e-3 - 5e-7 x sheet resistance, tc2 = 2.7e-6 from 25 C
   * - head tempco
     - none
     - tc1 = -4.3e-4, tc2 = -1.3e-5 from 25 C
   * - body mismatch
     - 2.06 %/sqrt(W L)
     - 4.64 %/sqrt(W L)
   * - head mismatch
     - 6.3 %/sqrt(W)
     - 6.3 %/sqrt(W) on each head, drawn independently

Under 0.69 um both models narrow W_e by a further 0.0672 (0.69 um - W) for current crowding. The kit adds the poly CD bias of res_xhigh_po in metres to a width in um, so the width of res_xhigh_po does not change with the process corner.

ngspice does not apply the tempco of the res_xhigh_po body. The kit gives it on the model of a resistor whose value depends on node voltages, which ngspice turns into a behavioural source without the model's tempco. In ngspice the body keeps its 25 C value at every temperature, while the heads follow their own tempco. ``Model`` follows the kit's equations. The tests compare it with ngspice with the body held at 25 C, and ``test_ngspice_holds_the_xhigh_body_at_its_25_c_value`` fails once ngspice applies the tempco. Note that every bench and every signoff row over temperature sees a res_xhigh_po string without its temperature drift.

The kit also gives the res_xhigh_po body a voltage coefficient and a dependence on the voltage from the substrate to terminal N, which ``Model`` leaves out. The first is negligible at the tens of mV that one unit of the string sees. The second lowers the body by 0.30 % with N at 5.5 V above GND (kit formula), a gradient along the string.

.. list-table:: res_xhigh_po unit, 2 x w 5.73 um, l 11.04 um (R0 near 500 kOhm / 256)
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - R0, tt, 27 C
     - 1952.29 Ohm (ngspice 1961.81 Ohm)
     - kit equations, ``tests/test_unit.py::test_xhigh_unit_from_the_kit_numbers``, deck of ``test_unit_resistance_matches_ngspice``
   * - R0 at ss, res high, 85 C
     - 1925.07 Ohm (ngspice 2253.27 Ohm)
     - kit equations, deck of ``test_unit_resistance_matches_ngspice``
   * - R0 at ff, res low, -40 C
     - 1934.44 Ohm (ngspice 1667.60 Ohm)
     - kit equations, deck of ``test_unit_resistance_matches_ngspice``
   * - R0 at tt, 125 C
     - 1531.49 Ohm (ngspice 1957.24 Ohm)
     - kit equations, deck of ``test_unit_resistance_matches_ngspice``
   * - body tempco at 27 C, nominal sheet
     - -2.47e-3 /K (ngspice 0)
     - ``test_xhigh_body_tempco_at_27_c``, ``test_ngspice_holds_the_xhigh_body_at_its_25_c_value``
   * - sigma_u, predicted
     - 0.407 %
     - ``test_xhigh_unit_from_the_kit_numbers``
   * - sigma_u, 30 seeded ngspice samples at tt
     - 0.366 %
     - ``test_sigma_u_matches_mismatch_run``
