Layout
======

``.venv/bin/python -m luatap.layout [BUILD]`` writes the netlists and every layout cell:
``BUILD/netlist/{cell}.spice``, ``BUILD/mag/{cell}.mag`` (with its device subcells beside it) and
``BUILD/gds/{cell}.gds`` (self-contained, with the device subcells). Scratch goes to ``BUILD/magic/{cell}/``:
each Magic script, the Tcl that laygo2 emitted (``{cell}_laygo2.tcl``) and Magic's log.

The flow
--------

1. ``magic.draw_device`` runs the kit's generator (``sky130::{device}_draw`` with the generator's defaults
   merged with the given parameters) into a subcell of its own, moves its bbox to (0, 0), saves it in
   ``BUILD/mag`` and prints its bbox and terminal boxes. A terminal is the bbox of one layer under a probe
   box, given in fractions of the device's bbox (the resistor: metal1 in the top half is P, in the bottom
   half N).
2. ``tech.native_template`` turns that into a laygo2 ``NativeInstanceTemplate`` (bbox and pins).
3. laygo2 places the instances on the placement grid, draws vias at routing-grid crossings and the
   project's rects (straps, tap rings) and pins.
4. ``magic.laygo2_tcl`` exports the design with ``laygo2.interface.magic.export`` (units in um), renames
   the cell from laygo2's ``{libname}_{cell}`` to ``{cell}`` and numbers the ports in the schematic's order
   (laygo2 numbers them alphabetically). It refuses Tcl in which laygo2 dropped a coordinate (its emitter
   writes only integers and strings).
5. ``magic.write_cell`` runs that Tcl and writes the .mag and the GDS.

``magic.run`` runs ``magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc``
in the work folder with ``random seed 20251`` and the body sourced inside ``catch``. A missing ``magic``
(or ``$MAGIC``), a missing magicrc, a non-zero exit, a Tcl error or a missing or empty output raises
``MagicError``, and nothing is skipped.

Technology (``tech.py``)
------------------------

One laygo2 unit is 1 nm, and every edge is on the 5 nm manufacturing grid. Layers carry Magic's names
(``metal1``, ``viali``, ``psd``, ``mvnsc``, ...), which the export paints as they are.

==========  ==========  =====  =====  ===========================================
metal       direction   pitch  width  via pads on it (w x h, nm)
==========  ==========  =====  =====  ===========================================
metal1      vertical    400    200    mcon 230 x 290, via1 260 x 320
metal2      horizontal  460    200    via1 320 x 260, via2 370 x 280
metal3      vertical    680    300    via2 330 x 330, via3 320 x 380
==========  ==========  =====  =====  ===========================================

Minimum rules are in ``tech.METALS`` and ``tech.VIAS``. A via's cut is Magic's drawn contact (via1 0.26,
via2 0.28, via3 0.32 um), and its pads add the one-direction enclosure along the track. The pitch leaves
metal spacing between pads on neighbouring tracks (tested in ``tests/test_layout_unit.py``).

- ``grids()``: ``placement`` (5 nm), ``routing_12`` (metal1/metal2, via1) and ``routing_23``
  (metal3/metal2, via2), which share the metal2 tracks.
- ``routing_grid(name, vmetal, hmetal, ...)`` builds other grids: other pitches, one width per track,
  track offsets within a pitch.
- ``via_template(name)`` is a laygo2 ``UserDefinedTemplate``: the two pads and the cut as rects.
- ``tap_strip`` and ``tap_ring`` draw taps of any kind (``ptap``, ``ntap``, ``mvptap``, ``mvntap``):
  diffusion ``TAP_WIDTH`` (0.41 um) across with its contact, li, mcon and metal1.

dpp_unit
--------

``unit.build(size, outdir)`` places ``size.parallel`` devices ``{size.device}_{w}`` (for example
``sky130_fd_pr__res_xhigh_po_5p73``), each drawn by the kit's generator (``l = size.length``, ``guard 0``) into a
cell named ``luatap_{device}_{w}_l{l}``, where the device drops its ``sky130_fd_pr__`` prefix. A device, width or
length that the kit does not draw raises ``ValueError`` before Magic runs. The generator draws res_xhigh_po with the
same geometry as res_high_po. Only the resistor layer differs (``xpolyres`` instead of ``ppolyres``), and with it
the marker that Magic writes around the poly (urpm instead of rpm, with the same rules), so everything below holds
for both devices. The devices stand side by side with 1.24 um of poly between them (their markers stay 0.84 um
apart, rpm.2 and urpm.2), inside a GND p-tap ring 0.70 um from the poly (poly.9 asks 0.48). Each end has a metal1
and a metal2 strap across all heads, as tall as the heads (2.05 um), joined by via1 at every ``routing_12``
crossing on a head. P is labelled on the top metal2 strap, N on the bottom one and GND on the ring's bottom metal1.
With the unit of the default specification (l 5.59 um) the GDS bbox with the tap's implant is 15.17 x 12.22 um
(185.38 um2, signoff's ``dpp_unit.area_um2`` in the CI run of this release). A res_xhigh_po unit of 2 x w 5.73 um, l 11.04 um is
15.17 x 17.67 um (268.05 um2) and is DRC and LVS clean (``signoff run signoff/dpp.toml --only drc,lvs``).

dpp_switch and dpp_shunt
------------------------

``switch.build(size, outdir, cell)`` draws the bulk-driven transmission gate for a ``SwitchSize`` under the cell
name ``dpp_switch`` (the default) or ``dpp_shunt``. The two cells are the same circuit, so everything below holds
for both, and any other cell name raises ``ValueError``. Each device is drawn by the kit's generator into a cell
named after its sizes (``luatap_sw_{mn,mp,tn,tp,gn,gp}_...``). XTPN is drawn as XTN and XTNP as XTP, so they share
those cells. laygo2 places the eight devices and draws the wells, the VCC tap, the straps and the pins.

In the on state each switched well is tied to A by a transmission gate of two tie devices, so that the well
follows A over the whole range from GND to VCC. For BN the n device XTN conducts near GND and the p device XTNP
near VCC, and for BP these are XTPN and XTP. The second device of each transmission gate is placed in the other
switched well (XTNP in BP, XTPN in BN). In the on state that well is at the potential of A, which is the device's
source, so the device sees no body bias.

=====  ==================  ===============================  =============================================
inst   device              where                            generator options
=====  ==================  ===============================  =============================================
XMN    nfet_g5v0d10v5      isolated p-well in deep n-well   ``nf`` fingers, guard ring (BN tap), gate
                                                            contacts on top, metal1 on the ring's right side
XTN    nfet_g5v0d10v5      isolated p-well, above XMN       no guard ring, gate contact at the bottom
XTPN   nfet_g5v0d10v5      isolated p-well, above XTN       as XTN
XGP    pfet_g5v0d10v5      VCC n-well over the deep n-well  no guard ring, gate contact on top
XMP    pfet_g5v0d10v5      switched n-well (BP)             ``nf`` fingers, guard ring (BP tap), gate
                                                            contacts on top, metal1 on the ring's left side
XTP    pfet_g5v0d10v5      switched n-well, above XMP       no guard ring, gate contact at the bottom
XTNP   pfet_g5v0d10v5      switched n-well, above XTP       as XTP
XGN    nfet_g5v0d10v5      substrate, between the wells     guard ring (GND tap), gate contact at the
                                                            bottom, metal1 on the ring's right side
=====  ==================  ===============================  =============================================

The deep n-well reaches 1.30 um beyond XMN's ring. Its n-well ring overlaps it by 1.03 um inside and 0.40 um
outside, and carries a VCC tap (``tech.tap_strip``, ``mvntap``) whose diffusion ends 0.05 um outside the deep
n-well edge. The tap has metal1 on its left side only, so that the BN, BP and OFFB wires cross the other sides
on metal1. XTPN stands above XTN with its gate pad 0.21 um from the end of XTN's poly (poly.2). Above XTPN the
n-well fills the whole width of the deep n-well and holds XGP, whose source is tied to the top side of the tap by
li. The switched n-well starts exactly 4.5 um from the deep n-well (nwell.7) and is extended over XTP and XTNP,
which stand above XMP in the same way. XMP stands so that its source and drain contacts end level with XMN's at the
top, which keeps both gate bars above the metal3 straps, so a p device taller than the n device reaches further
down. XGN is centred in the substrate left between the two wells, at least 0.76 um from both n-taps
(diff/tap.20).

A and B are wired as a fishbone. The even source and drain contacts of XMN and XMP, counted from the left,
are A and the odd ones are B. Every contact carries via1 and a 0.32 um metal2 strap over its whole length,
with the generator's metal1 widened to 0.26 um under the via (via.5a). Over the contacts of the shorter pass
device lie ``STRAPS_PER_NET`` (3) metal3 straps of each net, B at the bottom and then A and B in turn, about
3.5 um tall at 24 um fingers and 0.5 um apart. Straps at the same pitch go on in turn down the taller device as
far as its contacts reach (17 straps beside 72 um p fingers and 24 um n fingers). Every strap crosses both
devices and takes, through a via2 column, each finger of its own net whose contact runs under the whole strap
(``switch.strap_rows``). The A straps join a metal3 spine along the left edge of the cell and the B straps a
spine along the right edge. The top strap stays 0.5 um below
the ON and ONB wires. The sources of XTN and XTP reach the nearest A finger strap by metal2, which jogs above the
finger straps where a source does not sit over an A finger and comes down to that finger's own top. Their
drains reach the pass device's ring by li. Each gate bar is joined to the gates of both ties above it by a
metal1 wire that passes between the contacts of the lower tie. XTPN takes A on its left contact, which a metal2
bridge joins to XTN's source, and BP on its right contact, from which metal1 runs to the right as far as the BP
wire on XMP's ring. XTNP takes A on its right contact, where XTP's metal2 goes on up to it, and BN on its left
contact, from which metal2 crosses the BP metal1 to the left and comes down to a via1 at the top of the metal1 on
XMN's ring. The BN and BP wires from XGN and XGP run on metal1 to the metal1
that the generator draws on the rings. Routing is drawn as rects from the device geometry rather than on the
routing grids, because the contact pitch of the thick-oxide devices (0.79 um at L = 0.5 um) is not a multiple
of the track pitch.

=====  ======  ========================================================
port   layer   place
=====  ======  ========================================================
A      metal3  middle of the left spine
B      metal3  middle of the right spine
ON     metal3  from XMN's gate bar to the top edge
ONB    metal3  from XMP's gate bar to the top edge
OFF    metal1  from XGN's gate to the bottom edge
OFFB   metal1  from XGP's gate to the top edge
VCC    metal1  left side of the VCC tap
GND    metal1  right side of XGN's ring
=====  ======  ========================================================

The cell's own wells and tap overlap the wells that the generators draw in the device cells, which Magic's
hierarchical checks refuse. The cell is therefore flattened before it is saved, and ``BUILD/mag`` and
``BUILD/gds`` hold the flat switch. Because flattening drops the ports, they are made again in the
schematic's order.

The generator takes one or more fingers on each pass device, n and p fingers of different widths (any W_p/W_n)
and gate lengths of 0.5 um and 1.0 um. The device names come from ``size.nfet`` and ``size.pfet``, which must
name thick-oxide devices because the cell draws the mv layers. The ON via stack is placed at the left end of
XMN's gate bar and the ONB stack at the right end of XMP's, away from the metal1 on the rings and clear of the
on tie's A strap. A one-finger bar lies wholly under that strap and is drawn out in metal1 to its stack.

Every size below was written with ``luatap.layout.build_all``, one size as ``dpp_switch`` and one as
``dpp_shunt`` in each run, and checked with ``signoff run signoff/dpp.toml --only drc,lvs``. The area is the
``CELL.area_um2`` figure that this run prints, and the cell size is the one that ``switch.build`` returns. Fingers
are given as count x width in um, and the ties' length is 0.5 um. Magic extracts one device per finger and tie,
which is six more than the fingers (12 at 3 x 32 um n and 3 x 96 um p fingers, 38 at 16 x 32 um n and 16 x 96 um p).
The sizing splits a p finger wider than 96 um (``size.MAX_P_FINGER_WIDTH``), the widest in the
table, into more fingers of equal width.

========  =========  =====  ======  ==============  ==========  ==========  ====  ====
n pass    p pass     L      tie w   cell (um)       area (um2)  drawn as    DRC   LVS
========  =========  =====  ======  ==============  ==========  ==========  ====  ====
3 x 32    3 x 96     0.5    1.0     16.16 x 104.71  1692.1      dpp_switch  pass  pass
16 x 32   16 x 96    0.5    1.0     36.70 x 104.71  3842.9      dpp_shunt   pass  pass
1 x 32    1 x 96     0.5    1.0     13.00 x 104.71  1361.2      dpp_switch  pass  pass
24 x 32   24 x 96    0.5    1.0     49.34 x 104.71  5166.4      dpp_shunt   pass  pass
2 x 32    2 x 96     1.0    1.0     16.58 x 104.71  1736.1      dpp_shunt   pass  pass
4 x 24    4 x 72     0.5    1.0     17.74 x 80.71   1431.8      dpp_switch  pass  pass
21 x 24   21 x 72    0.5    1.0     44.60 x 80.71   3599.7      dpp_shunt   pass  pass
23 x 24   23 x 72    0.5    1.0     47.76 x 80.71   3854.7      dpp_switch  pass  pass
3 x 24    3 x 72     0.5    1.0     16.16 x 80.71   1304.3      dpp_shunt   pass  pass
1 x 24    1 x 72     0.5    1.0     13.00 x 80.71   1049.2      dpp_switch  pass  pass
2 x 24    2 x 72     0.5    2.0     14.58 x 83.71   1220.5      dpp_switch  pass  pass
3 x 24    3 x 72     1.0    1.0     19.16 x 80.71   1546.4      dpp_shunt   pass  pass
1 x 24    1 x 72     1.0    1.0     14.00 x 80.71   1129.9      dpp_switch  pass  pass
4 x 24    4 x 72     1.0    1.0     21.74 x 80.71   1754.6      dpp_shunt   pass  pass
2 x 20    2 x 60     0.5    1.0     14.58 x 68.71   1001.8      dpp_shunt   pass  pass
1 x 24    1 x 96     0.5    1.0     13.00 x 104.71  1361.2      dpp_shunt   pass  pass
1 x 24    2 x 60     0.5    1.0     13.79 x 68.71   947.51      dpp_switch  pass  pass
4 x 24    5 x 96     0.5    1.0     18.53 x 104.71  1940.3      dpp_shunt   pass  pass
4 x 24    4 x 24     0.5    1.0     17.74 x 34.08   604.58      dpp_switch  pass  pass
1 x 24    1 x 24     0.5    1.0     13.00 x 34.08   443.04      dpp_shunt   pass  pass
3 x 24    9 x 24     0.5    1.0     20.90 x 34.08   712.27      dpp_switch  pass  pass
4 x 24    12 x 24    0.5    1.0     24.06 x 34.08   819.96      dpp_shunt   pass  pass
1 x 24    3 x 24     0.5    1.0     14.58 x 34.08   496.89      dpp_switch  pass  pass
1 x 24    2 x 24     0.5    1.0     13.79 x 34.08   469.96      dpp_shunt   pass  pass
2 x 24    5 x 24     0.5    1.0     16.95 x 34.08   577.66      dpp_switch  pass  pass
2 x 24    5 x 24     0.5    2.0     16.95 x 37.08   628.51      dpp_shunt   pass  pass
3 x 24    8 x 22.5   0.5    1.0     20.11 x 34.08   685.35      dpp_shunt   pass  pass
3 x 20    7 x 24     0.5    1.0     19.32 x 32.71   631.96      dpp_switch  pass  pass
2 x 20    6 x 20     0.5    1.0     17.74 x 30.08   533.62      dpp_switch  pass  pass
3 x 24    9 x 24     1.0    1.0     26.90 x 34.08   916.75      dpp_shunt   pass  pass
1 x 24    3 x 24     1.0    1.0     16.58 x 34.08   565.05      dpp_switch  pass  pass
3 x 24    8 x 22.5   1.0    1.0     25.61 x 34.08   872.79      dpp_switch  pass  pass
========  =========  =====  ======  ==============  ==========  ==========  ====  ====

The p device sets the height of the cell, so at W_p = 3 W_n the cell is 80.71 um tall with 72 um p fingers and
104.71 um with 96 um p fingers, and below the deep n-well the cell holds little but the metal3 straps. The 4-finger
switch of 24 um n fingers therefore takes 1431.8 um2, where twelve 24 um p fingers took 819.96 um2. With ties of
1.0 um by 0.5 um the stacked second devices of the on ties add 1.78 um to the height of every cell and nothing to
its width.

With ``parasitics = "rc"`` the extracted worst R_on of the 3-finger switch lies well above its schematic figure
(the sizing table of the cell reference). The metal above the device cells accounts for less than 0.5 Ohm of the
difference. The rest lies in the generator's contact region as Magic's resistance extraction
models it. On the switch of 3 x 24 um n and 9 x 24 um p fingers the licon cuts cost 185 Ohm (n) and 585 Ohm (p)
each. The outermost source or drain contact of each
pass device borders a single gate, and Magic then runs its current along the 0.29 um diffusion strip to the
cuts. The path from such a terminal to the metal is about 90 Ohm (n) and 190 Ohm (p), and these four contacts
alone add about 12.7 Ohm to the worst R_on. Wider metal will not bring the figure down further. A dummy gate
outside each outermost finger should remove most of this loss. Until then the sizing step adds fingers
against the extracted figure (see the cell reference).

Decoder (dpp_decoder)
---------------------

``luatap.layout.decoder.build(decoder, outdir)`` draws the static decoder of a ``luatap.decoder.Decoder`` under
its name, ``dpp_decoder``. Every schematic device is one finger (``nf 1``, no guard ring) drawn by the kit's
generator, so the extracted netlist holds exactly one kit MOSFET for each device of the schematic (208 for b44).
Devices of one kind, size and gate contact side share a cell named ``luatap_dec_{n,p}{u,d}_w{w}_l{l}``, where
``u`` and ``d`` place the gate contact on top or at the bottom. A gate kind other than inv, nand2, nor2 and nor3,
a device under the kit's minimum width or length and a device that is not a thick-oxide one raise ``ValueError``
before Magic runs.

The gates stand in two rows, and no signal net runs between them. The lower row holds every gate joined to the
wiper phases (the fine input inverters, the predecoders and the wiper phase drivers). The upper row holds the
others (the coarse input inverters, the shunt phase drivers and their feedback inverters). From the bottom, the
cell contains a GND tap, the lower row's n devices, its routing channel, its p devices, the VCC tap, the upper
row's p devices, its channel, its n devices and a second GND tap. The p devices of both rows share one n-well at
VCC, and the n devices stand in the substrate. Each input of a gate has a slot in which its n and p devices are
centred on one gate line. The slots of a gate stand side by side, so that series devices meet on their inner
contacts, which a metal1 bridge joins. Every gate contact faces the channel, and each source on a rail reaches
its tap by metal1 straight out of the far end of its device.

A gate line runs in metal1 from the p device's gate contact through the channel to the n device's. An output
leaves its drain contact by a metal1 line that steps out beside the gate contact's metal1 far enough to keep
metal1 spacing from it. Every net has one metal2 track in its channel, assigned by left-edge packing, with a via1
where each of its lines crosses it. laygo2 draws the lines, vias and tracks on a routing grid from
``tech.routing_grid`` whose vertical tracks are the lines' own x and whose horizontal tracks are the channel
tracks and the lines' ends, because the contacts of the thick-oxide devices (0.79 um apart at L = 0.5 um) fit no
uniform track pitch. The bridges, rail straps, taps and well are drawn as rects. For b44 the lower channel has ten
tracks and the upper one four.

The taps are metal1 rails 0.41 um wide that carry contacted tap islands 0.7 um long, at most 20 um apart, each
with one licon and one mcon. A tap contacted along its whole length would give Magic's resistance extraction a
node at every cut (5400 resistors in the extracted b44 decoder instead of 1628). Where a side of a row reaches
more than 12 um from its rail, tap columns stand between gates, with islands from the channel end, so that every
diffusion lies within the 15 um of LU.2 and LU.3. In b44 this holds for the upper row's p devices (up to
20.19 um wide), which get eight VCC columns. Two metal2 straps at the sides of the cell join the GND taps.

=========  ======  =========================================================
port       layer   place
=========  ======  =========================================================
D0 to D7   metal2  the net's track in the channel of its row
phases     metal2  the net's track in the channel of its row
VCC        metal1  lower edge of the VCC tap rail, beside its contacts
GND        metal1  lower edge of the lower GND tap rail, beside its contacts
=========  ======  =========================================================

The wiring uses metal1 and metal2 only, so the level above reaches every port from metal3 through via2. As in
the switch, the cell's n-well overlaps the wells that the generator draws in the p device cells, so the cell is
flattened before it is saved and its ports are made again in the schematic's order.

The b44 decoder at the switch sizes of the default specification (wiper 4 x 24 um n and 4 x 72 um p fingers,
shunt 21 x 24 um n and 21 x 72 um p fingers) is drawn by ``make`` and signed off by ``signoff run`` as a cell of
signoff/dpp.toml. Its extraction takes wiring capacitance alone (``parasitics = "c"``), because with the
resistance mesh one run of the decoder's step bench took 71 s against 13 s (tt, 5.5 V, -40 C, doc/timing.rst).
The figures below come from ``make`` and ``signoff run`` of this release. The cell size is Magic's GDS bbox,
which includes the tap implants.

==================  ==============  ==========  =======  ====  ====  ==========
decoder             cell (um)       area (um2)  devices  DRC   LVS   capacitors
==================  ==============  ==========  =======  ====  ====  ==========
b44, default sizes  185.84 x 47.56  8875.4      208      pass  pass  819
==================  ==============  ==========  =======  ====  ====  ==========

Devices and capacitors are counted in the extracted netlist (1105.5 fF of wiring in all). The delay inverters'
16 um long n devices set the width of the upper row. An earlier draft with 8 um delay devices measured
116.62 x 47.30 um, and its resistance extraction held 1628 resistors. Of those, 789 were on VCC and GND, most of
them in the generator's source contact strips (about four for each device), and the signal nets carried the
other 839.
