Cells
=====

The potentiometer is built from four cells. ``dpp_switch`` is the bidirectional wiper switch, ``dpp_shunt`` is the same switch sized to bridge a bulk block of the shunt zones, ``dpp_unit`` is the unit resistor R0 of the string, and ``dpp_decoder`` turns the code into the gate phases of every switch. All four are sized by ``luatap size`` from a specification (specs/dpp_50k.toml by default), netlisted from luatap/templates/ and laid out by luatap/layout/. The port order of each cell is defined once in luatap/cells.py, and tests/test_netlist.py holds the templates, signoff/dpp.toml and the tables below to it.

Budgets
-------

The sizing starts from what the specification's limits leave for each part. R0 is ``block.rhl_nominal_ohm`` over 2^bits, and c = bits - fine_bits shunt switches are closed at every code, because coarse bit k opens the lower shunt of weight k and closes the upper one.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Budget
     - Rule
     - Default block
   * - one closed shunt switch
     - the least of three limits. Half of the smaller of ``zse_lsb`` and ``fse_lsb``, less a tenth of that for the wiring, shared by c shunts. 0.3 of ``dnl_lsb`` over the largest change in closed lower shunts between neighbouring coarse codes (2 at the 127 to 128 step of b44). 0.3 of ``inl_lsb`` over the largest distance of the closed lower shunt count from the endpoint line (1.25 shunts at code 48 of b44)
     - 10.95 Ohm, set by ``zse_lsb`` (DNL allows 14.60 Ohm, INL 46.84 Ohm)
   * - wiper switch
     - the smaller of ``wiper_ron_ohm`` and ``switch_ron_ohm``
     - 70 Ohm
   * - unit sigma
     - the smaller of ``sigma_u`` and 0.7 of ``dnl_lsb`` over 3.5 sigma of the largest carry, where 2^bits - 1 units change sides
     - 0.6 %, set by ``sigma_u`` (DNL allows 0.626 %)
   * - switch VCC current
     - the 2^fine_bits wiper switches and 2c shunt switches, each at its own worst VCC current, at most half of ``iq_a``
     - 0.090 uA
   * - kit MOSFET instances of the string's switches
     - the 2^fine_bits wiper switches and 2c shunt switches, each with its n fingers, p fingers, 4 dummy fingers and 6 ties, at most 600, which leaves 200 of the block's 800 for the decoder
     - 464

R0 in these rules is the centred unit's, so the budgets are taken again after centring until R0 changes by less than 0.1 %. The carry sigma of sigma_u times the square root of the units that change sides overstates the sigma of the ratio V(W) by about 1.4 at the b44 carry, so the unit budget is a deliberate bound. The counts of closed shunts assume that every closed shunt has the same R_on. They stay as budgets, and the wiper-voltage model (doc/model.rst) then predicts the figures with each shunt at its own voltage, so ``luatap size`` refuses a block whose predicted INL, DNL, ZSE, FSE, R_W or R_HL misses its limit. The shunt budget enters the centring of R0 and sizes the shunt switch.

String switches of more than 600 instances are refused with one error that gives the instances that the sizes need and names every field that binds. For each limit of the shunt budget (ZSE or FSE, DNL, INL, ZSE and FSE both where they are equal) the tool sizes the shunt for that limit alone, and for the wiper budget (``wiper_ron_ohm`` or ``switch_ron_ohm``, both where equal) it takes the wiper switch, each with the other part at one finger a switch (12 instances). Every field whose part then still exceeds 600 is named with its R_on and instance count, and the error's field is the one that asks for the most. Where no field exceeds 600 alone, the limits that set a width (the tightest shunt limit and the wiper's, each pair of equal limits both) are named as binding together. Where even one finger a switch exceeds 600, the error names ``switch.length_um`` where the gate is longer than the kit's shortest, and ``supply.vcc_min`` where it is not.

An 8-bit 10 kOhm part with the default limits (tests/cases/size/dpp_10k.toml, R0 39.0 Ohm, shunt budget 2.19 Ohm) needs at least 1032 instances and is refused with ``targets.zse_lsb``, ``targets.fse_lsb`` (1000 instances alone each) and ``targets.dnl_lsb`` (816) named in one message. Its INL budget of 9.38 Ohm would fit. A 30 kOhm part (tests/cases/size/dpp_30k.toml) fits in 552 instances with 8 n and 23 p fingers a shunt, where fingers of 32 um n and 96 um p would have taken 688 (``tests/test_size.py``, R_on scaled as 1/W from the default wiper switch).

Switch (dpp_switch) and shunt switch (dpp_shunt)
------------------------------------------------

The switch is a transmission gate of nfet_g5v0d10v5 and pfet_g5v0d10v5 (``switch.nfet``, ``switch.pfet``) at the gate length ``switch.length_um`` with W_p = ``switch.wp_wn_ratio`` x W_n. Fingers are widened up to 100 um, the widest bin of the kit's 5 V devices, before fingers are added, because ngspice's expansion time grows with the number of kit MOSFET instances and not with their width. The n device takes the fewest fingers of at most 100 um for its width, all of one width on the 0.01 um grid rounded up, and the p device the fewest fingers of at most 100 um for ``wp_wn_ratio`` times that. Each pass device has a dummy finger of its own width at each end, whose gate lies on its well and whose source and drain lie on the terminal of the outer pass finger, so that no pass finger has an outermost contact (layout reference, The outermost contact). A p finger under the kit's 0.42 um is refused with an error that names ``switch.wp_wn_ratio``. The n device sits in an isolated p-well (net BN) inside a deep n-well at VCC, and the p device in its own n-well (net BP). When the switch is on, each well is tied to terminal A by a transmission gate of two small transistors, so V_BS stays near zero at every terminal voltage. BN's tie is an n device in BN's own p-well, gated by ON, beside a p device gated by ONB. BP's tie is a p device in BP's n-well, gated by ONB, beside an n device gated by ON. The second device of each gate sits in the other switched well (the p device of BN's tie in BP's n-well, the n device of BP's tie in BN's p-well), which stands at A whenever the switch is on, so it sees no body bias either. When it is off, a GND tie in the substrate pulls BN to GND and a VCC tie in a separate VCC n-well pulls BP to VCC. In that state the two borrowed devices are reverse biased, with their diffusions at GND to VCC in an n-well at VCC and in a p-well at GND. Each off-state tie reaches its well tap only through its drain, because a tie placed inside a switched well would forward-bias its source against that well. The ties are 1 um wide at the shortest gate length of the kit.

A single device of the well's own type, as the first switch had, stops conducting where A comes within a threshold of the rail that drives its gate (the n tie near VCC, the p tie near GND). That well then floats, held only by junction leakage, up to 115 mV below A (BN at V_A = VCC) and 173 mV above A (BP at V_A = GND) at ss_res_high, 85 C, 2.7 V, and the string's DC solution depended on the order in which the codes were solved. The well bench below measures both cases.

The shunt switch ``dpp_shunt`` is the same circuit under its own subcircuit name, rendered from the switch's template and drawn by the switch's layout generator. The two cells have the ports below.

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

In steady state OFF equals ONB and OFFB equals ON. In the block the bulk-tie phases are wired to the gate phases (OFF to ONB, OFFB to ON), so that the decoder drives two phases a switch. The decoder section below gives the reason.

Well bench
~~~~~~~~~~

benches/switch_wells.sp checks that both wells are held in every state. ``make wells`` runs it with ``luatap.wellbench`` on the schematic of the sized switch and of the sized shunt, each at the 30 characterisation conditions, and writes BUILD/wells/report.md. The bench steps V_A from GND to VCC in 25 steps. It holds two closed copies with 10 uA forced from B to A and four open copies, two with B at GND and two with B at VCC, with the ties on the gate phases as the decoder drives them. One copy of each pair starts with both wells at GND and the other with both at VCC. Each well is tied to its start rail through a conductance of 1 S times rel^8, and at every step a ``.dc`` sweep of rel from 1 to 0 releases it, so that the start holds even where an operating point falls back to gmin stepping, which starts every node from 0 V. The bench runs at reltol 1e-6, so that the Newton tolerance stays well under the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``on_bn_v``, ``on_bp_v``
     - largest abs(V(BN) - V(A)) and abs(V(BP) - V(A)) of the closed copies
   * - ``off_bn_v``, ``off_bp_v``
     - largest distance of BN from GND and of BP from VCC in the open copies
   * - ``start_bn_v``, ``start_bp_v``
     - largest difference of each well between the two starts, closed and open

The check refuses any of these figures over 10 mV, a run with a row missing, garbled or not a number, a step whose V_A is not k/25 of the supply, an R_on that is not positive, a step whose start conductance was not released, and a call without runs. The two-start difference is held to the same 10 mV. ``tests/test_wells.py`` covers the check, reads R_on of the well bench again from the switch bench at the same condition and the floating well of the single-device ties again from a plain operating point, and applies the planted patch tests/faults/single_device_ties.patch, which removes the second device of each on-state tie and must fail the check. ``make crossings`` runs the same bench outside CI at the six crossings of transistor and resistor corners of the switch, where the largest figure was 0.051 mV (open BP of the shunt at ff with high resistors, 85 C, 5.5 V, ``python -m luatap.wellbench --crossings`` of this release).

.. list-table:: Well bench (``make wells`` of this release, sized switch and shunt, 60 runs)
   :header-rows: 1

   * - Figure
     - Largest
     - Where
   * - closed, BN from A
     - 0.0069 mV
     - dpp_shunt at sf, 85 C, 5.5 V
   * - closed, BP from A
     - 0.0035 mV
     - dpp_shunt at sf, 27 C, 5.5 V
   * - open, BN from GND
     - 0.047 mV
     - dpp_shunt at sf, 85 C, 5.5 V
   * - open, BP from VCC
     - 0.055 mV
     - dpp_shunt at sf, 85 C, 5.5 V
   * - two starts, BN
     - 0.0034 mV
     - dpp_switch at ss_res_high, -40 C, 5.5 V
   * - two starts, BP
     - 0.0035 mV
     - dpp_shunt at sf, 27 C, 5.5 V
   * - single-device ties (planted), closed, BN from A and BP from A
     - 115 mV and 173 mV
     - 3 x 32 um switch at ss_res_high, 85 C, 2.7 V (``tests/test_wells.py``)

Wiper switch sizing
~~~~~~~~~~~~~~~~~~~

The characterisation runs benches/switch.sp on the schematic at every process and resistor corner that the locked corners use (tt, ss with high resistors, ff with low resistors, sf and fs), each at ``supply.vcc_min`` and ``supply.vcc_max`` and at ``temperature.min_c``, 27 C and ``temperature.max_c`` (27 C only where the range holds it). That is 30 conditions for the default specification, and tests/test_size.py holds every condition of the locked switch and linearity rows to this set. The bench forces 10 uA from B to A and sweeps V_A from GND to VCC in 250 steps of 0.4 % of VCC (10.8 mV at 2.7 V), with the ties in place. It then holds B at GND and at VCC with the switch open and prints the largest terminal current, and it prints the largest current that one switch draws from its own VCC source.

The R_on figures are judged at the lowest supply, where the switch and R_W rows hold, and the leakage and VCC current at the highest temperature. The tool first characterises a 40 um reference switch (2 x 20 um n, 2 x 60 um p), scales R_on as 1/W to the wiper budget, chooses the fingers for that width and characterises the result again. Where it misses the budget, the tool widens the switch in proportion to the excess and 2 % more and chooses the fingers again, at most four passes. A wiper stage of more than 400 kit MOSFET instances (half of the block's budget of 800) is refused with an error that names ``block.fine_bits`` where two fine bits would fit, ``switch.length_um`` where the gate is longer than the kit's shortest, and ``supply.vcc_min`` otherwise. At 1.8 V the reference switch reaches 14.5 kOhm at ss, -40 C (V_A near mid-supply, where neither device conducts well), which would need about 8300 um of n device (``tests/test_size.py::test_low_supply_is_refused_on_the_kit_models``).

The schematic size is then laid out, extracted with ``signoff extract`` (``parasitics = "rc"``) and characterised again at the lowest supply. The tool widens it in the same way, at most four passes, until the extracted switch meets the budget. With the dummy fingers the extracted R_on lies about 5 % above the schematic, mostly in the licon cuts that the device models leave out (layout reference).

.. list-table:: Sizing figures (``make`` on the default specification)
   :header-rows: 1

   * - Figure
     - Value
   * - reference switch, W_n = 40 um, worst R_on, schematic
     - 123.1 Ohm at ss_res_high, 85 C, 2.7 V
   * - first size
     - W_n = 1 x 70.38 um, W_p = 3 x 70.38 um, within 70 Ohm on the schematic, over it extracted
   * - chosen size, after two layout passes
     - W_n = 1 x 74.92 um, W_p = 3 x 74.92 um, L = 0.5 um, 14 kit MOSFET instances (4 of them dummies)
   * - worst R_on of the chosen size, schematic
     - 65.7 Ohm at ss_res_high, 85 C, 2.7 V, V_A = 1.84 V (predicted from the reference, 65.8 Ohm)
   * - worst R_on of the chosen size, extracted
     - 68.8 Ohm at ss_res_high, 85 C, 2.7 V (+4.6 %)
   * - worst off-leakage of the chosen size, schematic
     - 18.4 nA at sf, 85 C, 5.5 V, within the 22 nA stretch row ``switch_ioff``
   * - worst VCC current of one switch, schematic
     - 3.00 nA at sf, 85 C, 5.5 V
   * - cell area
     - see the size table of the layout reference

The earlier release's switch of 4 x 32 um n and 4 x 96 um p fingers missed the 22 nA stretch row (30.8 nA), because its extracted R_on lay 41 % above the schematic at one finger too few and the sizing widened it to close that gap. With the dummy fingers the switch is 300 um of pass width instead of 512 um, and it meets the row.

The crossing runs of ``make crossings`` (schematic, outside CI) pair transistor and resistor corners that the locked corners do not combine. The schematic switch holds no resistor, so its figures equal those of the characterisation at the same process, supply and temperature, and none exceeds the worst case above.

.. list-table:: Crossing runs (``python -m luatap.crossings`` of this release, schematic, chosen size)
   :header-rows: 1

   * - Condition
     - VCC (V)
     - T (C)
     - Worst R_on (Ohm)
     - Off-leakage (A)
   * - ss, res low
     - 2.7
     - 85
     - 65.7
     - 6.4e-10
   * - ss, res low
     - 2.7
     - -40
     - 62.4
     - 1.9e-11
   * - ff, res high
     - 2.7
     - -40
     - 45.7
     - 1.9e-11
   * - ff, res high
     - 5.5
     - 85
     - 27.3
     - 7.8e-9
   * - sf, res high
     - 2.7
     - -40
     - 53.2
     - 2.0e-11
   * - fs, res low
     - 5.5
     - 85
     - 28.7
     - 1.9e-9

Shunt switch sizing
~~~~~~~~~~~~~~~~~~~

The shunt switch is sized to the shunt budget. The ZSE and FSE rows hold at both supplies, so its R_on is judged at all 30 characterisation conditions and not only at the lowest supply. The first n width scales the measured worst R_on of the chosen wiper switch as 1/W to the budget, and the fingers are chosen for it as for the wiper switch. That size is characterised at every condition, and it is widened in proportion to the excess until the worst R_on meets the budget. The schematic size is then laid out as ``dpp_shunt``, extracted with ``signoff extract`` and characterised again, and widened in the same way until the extracted shunt meets the budget. The extracted passes run at every condition of the supply where the schematic worst lies (2.7 V for the default block). The other supply leaves a margin of about two that the wiring cannot close. Each of the two loops stops after four passes, and a shunt that still misses its budget is refused with an error that names the field that set the budget (``targets.zse_lsb`` for the default block).

The switch bench instantiates ``dpp_switch``. For the shunt's schematic and extracted netlists the tool adds a ``dpp_switch`` subcircuit that holds one ``dpp_shunt`` (``characterise.bench_alias``), so the same bench runs on the shunt unchanged.

.. list-table:: Shunt switch figures (``make`` on the default specification)
   :header-rows: 1

   * - Figure
     - Value
   * - budget
     - 10.95 Ohm, set by ``zse_lsb``
   * - first size
     - W_n = 5 x 89.93 um, W_p = 14 x 96.35 um, within the budget on the schematic, over it extracted
   * - chosen size, after two layout passes
     - W_n = 5 x 97.88 um, W_p = 15 x 97.88 um, L = 0.5 um, 30 kit MOSFET instances (4 of them dummies)
   * - worst R_on of the chosen size, schematic
     - 10.06 Ohm at ss_res_high, 85 C, 2.7 V, V_A = 1.84 V (predicted from the wiper switch, 10.06 Ohm)
   * - worst R_on of the chosen size, extracted
     - 10.69 Ohm at ss_res_high, 85 C, 2.7 V (+6.3 %)
   * - worst off-leakage and VCC current, schematic
     - 113 nA at sf, 85 C, 5.5 V and 9.43 nA at ff_res_low, 85 C, 5.5 V
   * - kit MOSFET instances of the string's switches
     - 464 of 600 (16 wiper switches of 14 and 8 shunt switches of 30)
   * - cell area
     - 3279.8 um2, see the size table of the layout reference

Unit resistor (dpp_unit)
------------------------

The unit holds ``parallel`` devices of one kit resistor in parallel between P and N, with their bodies on GND, inside a GND p-tap ring. The resistor is the specification's ``resistor.device``, either sky130_fd_pr__res_high_po (325 Ohm/sq) or sky130_fd_pr__res_xhigh_po (2000 Ohm/sq), at one of the kit's drawn widths. Each device is the kit's sized subcircuit of that width (for example sky130_fd_pr__res_xhigh_po_5p73) with a drawn length of at least 0.5 um on the 0.01 um grid.

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Port
     - Direction
     - Description
   * - P, N
     - analog
     - the unit's terminals
   * - GND
     - supply
     - the resistor bodies' substrate and the p-tap ring

The tool tries every width of ``resistor.widths_um`` with one to four devices in parallel, each at the drawn length that gives R0 at tt and 27 C. It keeps the units whose mismatch sigma meets the sigma budget and picks the fewest devices and then the smallest footprint. Device count comes first because every resistor is a kit subcircuit in the extracted block, and ngspice spends most of a run parsing those. For the default specification a single device of any drawn width fails the sigma budget, and two 5.73 um devices meet it. When no unit meets it, the tool stops before any simulation, naming ``resistor.widths_um`` if another drawn width would do and the field that set the budget otherwise.

R_HL is 2^bits R0 plus the c closed shunt switches at their budget. Its extremes are taken over the resistor corners paired with their process corners as the locked corners pair them (ff with low resistors, tt, sf and fs with nominal ones, ss with high ones), at the minimum, 27 C and maximum temperature of the specification. R0 is centred so that both margins to ``targets.rhl_ohm`` are equal, with the typical R_HL kept within ``block.rhl_tolerance`` of ``block.rhl_nominal_ohm``. A device whose extremes are further apart than the row allows is refused with an error that names ``resistor.device``, and a band that pushes an extreme out of the row with one that names ``block.rhl_nominal_ohm``.

.. list-table:: res_high_po unit of the default specification (``make``, kit model equations, and the tests named)
   :header-rows: 1

   * - Figure
     - Value
   * - devices
     - 2 x w 5.73 um, l 5.59 um
   * - R0, tt, 27 C
     - 194.69 Ohm
   * - sigma_u, predicted
     - 0.356 %
   * - sigma_u, 30 seeded ngspice samples of the 5.57 um unit at tt
     - 0.349 % against 0.357 % predicted (``tests/test_unit.py::test_sigma_u_matches_mismatch_run``)
   * - R_HL over resistor corners and temperature
     - 41.75 kOhm (ff, res low, -40 C) to 58.19 kOhm (ss, res high, 85 C), 49.89 kOhm typical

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

Decoder (dpp_decoder)
---------------------

The decoder is static CMOS of the switches' 5 V devices (``switch.nfet``, ``switch.pfet``) at the kit's shortest gate length, supplied from VCC, with every n bulk on GND and every p bulk on VCC. ``luatap.decoder`` describes it once as a list of gates, from which the template luatap/templates/dpp_decoder.spice.j2 writes the netlist and luatap/layout/decoder.py draws the cell (layout reference). At a static code it draws only leakage.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Port
     - Direction
     - Description
   * - D0 to D7
     - input
     - the code, VCC logic levels
   * - won0 to won15, wonb0 to wonb15
     - output
     - gate phases of the wiper switches, won high and wonb low close switch j when D[3:0] = j
   * - lon0 to lon3, lonb0 to lonb3
     - output
     - gate phases of the lower shunts, closed while bit k of D[7:4] is 0
   * - uon0 to uon3, uonb0 to uonb3
     - output
     - gate phases of the upper shunts, closed while bit k of D[7:4] is 1
   * - VCC
     - supply
     - 2.7 V to 5.5 V
   * - GND
     - supply
     - ground and substrate

Every code bit has an input inverter. The wiper phases come from two 2-to-4 predecoders of NAND2 gates (D[1:0] and D[3:2], each line low at its own value), a NOR2 for each of the 16 won outputs and an inverter for each wonb. An odd number of fine bits leaves a group of one bit, whose two lines are the bit and its complement, and three groups take NOR3 gates. Two neighbouring wiper switches closed together for a gate delay short only the units between their taps through two wiper switches, so the wiper phases need no non-overlap.

A transmission gate closes when either of its devices conducts and opens only when both are off, so plain true and complement drive would close both shunts of a pair at every change of its bit, and at the 127 to 128 step all eight at once. Each shunt side therefore has a NOR2 that drives ON from its code literal (D for the lower shunt, its complement for the upper one) and the other side's feedback, an inverter that drives ONB from ON, and a feedback inverter that reads ONB. A side can close only once the other side's ONB has risen. The feedback inverter's n device is 0.42 um wide and 16 um long, which delays the closing edge by a few ns and trips it late on a rising ONB, while the opening edge goes through the NOR2's single n device at once. The b44 decoder holds 208 kit MOSFET instances (input inverters 16, predecoders 32, wiper phases 96, shunt phases 64), and the block 672 of its 800 with the string's 464.

The bulk ties share the gate phases, OFF with ONB and OFFB with ON, which halves the decoder's outputs and keeps the block under 800 instances. The step bench below measures the well junctions of every switch on the code steps, and they go forward at every condition for a few ns after an edge, up to 0.74 V at sf, -40 C, 5.5 V (``make decoder`` of this release, 0.83 V in the earlier release with 17 x 96 um of shunt p device). The cause is the opening edge of an upper shunt. As its p device turns off, the rising ONB couples through the gate oxide of 17 x 96 um (the earlier release's shunt, about 2.5 pF, 15 x 97.88 um in this release), into the n-well BP and, through the well's junctions, into terminals A and B. At tt, 5.5 V, -40 C the well and both string nodes of upper shunt 2 rise from 4.47 V to as much as 6.42 V, 0.92 V over VCC, within 2 ns, and they fall back only through the string's resistors and the 1 um VCC tie. The drain of the VCC tie, a p+ diffusion on BP in the VCC n-well, then goes 0.82 V forward, and the raised string node puts the terminal diffusion of the next open upper shunt 0.59 V forward of its well. The same bench with separate tie phases, each a copy of its gate phase 20 ns late, gave 0.813 V against 0.827 V at tt, 5.5 V, -40 C with the single-device ties (doc/studies/tie_phases.py, schematic decoder). The transmission-gate ties leave it at 0.83 V, and shunt output stages 4, 16 and 64 times narrower gave 0.74 V, 0.85 V and 0.83 V at that condition while the gap of the pairs fell to 0.02 ns and then turned into an overlap (doc/studies/opening_shunt.py, schematic decoder without wiring capacitance for the narrower stages). Every tie of the shunt 4 um, 16 um and 64 um wide gave 0.60 V, 0.59 V and 0.68 V (same study), so a stronger VCC tie lowers the well's own junction but leaves the string nodes over VCC. Holding BP within 0.3 V of VCC through a 1 ns edge would take about 10 mA in the VCC tie. The forward bias stands as a listed miss (``tests/test_decoder.py::test_well_junctions_stay_out_of_conduction``, 0.3 V).

Sizing
~~~~~~

The logic gates are 1 um n and 2 um p devices. Each output stage is sized to the gate width that it drives, the switch's pass devices and both of its 1 um ties, because the ties share the phase. The device that makes the opening edge gets 1 um for every 150 um of load on a pull-down and 1 um for every 75 um on a pull-up, and a pair of series devices twice that width, on the 0.01 um grid, at least the logic width and at most the kit's 100 um bin. ``luatap.decoder.size_for`` applies the rule, and ``luatap size`` refuses a block whose switches and decoder exceed 800 kit MOSFET instances, naming ``block.fine_bits``.

.. list-table:: Output stages of the default block (``luatap.decoder.size_for``)
   :header-rows: 1

   * - Output
     - Load (um of gate)
     - n (um)
     - p (um)
   * - won (NOR2)
     - 98
     - 1.0
     - 2.62
   * - wonb (inverter)
     - 290
     - 1.94
     - 3.87
   * - lon, uon (NOR2)
     - 506
     - 3.38
     - 13.5
   * - lonb, uonb (inverter)
     - 1514
     - 10.1
     - 20.19
   * - feedback (inverter)
     - one NOR2 input
     - 0.42, L 16
     - 1.0

Benches
~~~~~~~

``make decoder`` extracts the cells and runs two benches with ``luatap.decoderbench``, which writes BUILD/decoder/report.md and stops with an error on any miss. Both run on the extracted decoder. benches/decoder.sp steps all 256 codes in one ``.dc`` sweep at every locked corner, both supplies and the minimum, 27 C and maximum temperature (30 runs). It counts every output that is not within 10 % of its rail at every code and prints the largest current from VCC. The count must be zero everywhere, and the current at 85 C and 5.5 V must stay within half of ``targets.iq_a``, the other half being the switches'. The extracted capacitors are left out of this DC bench, because they change no DC solution and made each Newton iteration about ten times slower.

benches/decoder_tran.sp drives the b44 string (``dpp_string`` of schematic switch cells and units, ties on the gate phases) from the decoder, with the extracted wiring capacitance of each switch cell's gate nets added to every output (``luatap.decoderbench.wiring_loads``). It steps 127 to 128, 128 to 127, 63 to 64 and 191 to 192, each of which changes the most coarse bits, and 192 to 193 as the fine step, 500 ns apart with 2 ns edges, at every locked corner at 2.7 V and 5.5 V and at -40 C and 85 C (20 runs). For every shunt pair whose bit changes it measures the gap from the later of ON below 10 % and ONB above 90 % of VCC on the opening shunt to the earlier of ON above 10 % and ONB below 90 % on the closing one, and prints the least gap of each pair. The gap must be positive at every condition. It also prints the largest forward voltage of any junction of each switch's wells (the p-well against both terminals, the deep n-well and the drain of the GND tie, the n-well against both terminals, the substrate and the drain of the VCC tie).

.. list-table:: Decoder figures (``make decoder`` and ``signoff run`` of this release)
   :header-rows: 1

   * - Figure
     - Value
   * - kit MOSFET instances, decoder and block
     - 208, and 672 of 800 with the string's switches
   * - area
     - 8483.0 um2 (``dpp_decoder.area_um2``), against 9682.4 um2 in the earlier release, whose output stages drove 17 x 96 um of shunt p device
   * - wrong outputs
     - 0 at every one of the 30 conditions
   * - quiescent current, 85 C, 5.5 V
     - 57.9 nA at sf (26.3 nA at ff_res_low), against a share of 500 nA
   * - least non-overlap
     - 2.70 ns at ff_res_low, -40 C, 5.5 V (pair 1), and 8.84 ns to 18.87 ns at 2.7 V
   * - largest junction forward voltage
     - 0.739 V at sf, -40 C, 5.5 V (upper shunt 1), over 0.3 V at all 20 conditions (listed miss above)
   * - ``signoff run``
     - DRC clean, LVS clean, extraction of 1062.6 fF

``make crossings`` runs both decoder benches once more outside CI at the six crossing conditions of the switch (slow transistors with low resistors at 85 C and -40 C, fast transistors with high resistors at -40 C and 2.7 V and at 85 C and 5.5 V, sf with high resistors at -40 C and 2.7 V, fs with low resistors at 85 C and 5.5 V). In the run of this release (``python -m luatap.decoderbench --crossings``) every output was right at every code, the largest quiescent current was 26.3 nA (ff, high resistors, 85 C, 5.5 V), the least gap 4.12 ns at the same condition, and the largest junction forward voltage 0.683 V (fs, low resistors, 85 C, 5.5 V).

Each own figure is compared once with a second reading. ``tests/test_decoder.py`` reads the gap of pair 3 and the junction voltage of the lower shunt 3 again from the waveforms of the same run, counts the outputs of the static bench again from their voltages against ``luatap.decoder.expected_outputs``, and compares the static current at code 0 with an operating point. Two planted patches must be caught: predecoder bits swapped in the wiper NOR gates give 768 wrong outputs, and plain complement drive of the shunts (no feedback) gives a negative gap.
