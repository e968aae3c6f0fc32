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

Each pass device is drawn with two fingers more than the schematic's pass fingers, a dummy finger at each end.
A dummy's gate is tied to its own well (BN for the n device, BP for the p device), and its source and drain are
both on the net of the contact that it shares with the outer pass finger. In both states of the switch the
dummies are off, because their gate is at the potential of the well and their source and drain lie between A and
the rail that the well is tied to. The schematic holds them as XDN0, XDN1, XDP0 and XDP1, so LVS compares them.
The section on the outermost contact below gives the reason for them.

In the on state each switched well is tied to A by a transmission gate of two tie devices, so that the well
follows A over the whole range from GND to VCC. For BN the n device XTN conducts near GND and the p device XTNP
near VCC, and for BP these are XTPN and XTP. The second device of each transmission gate is placed in the other
switched well (XTNP in BP, XTPN in BN). In the on state that well is at the potential of A, which is the device's
source, so the device sees no body bias.

=====  ==================  ===============================  =============================================
inst   device              where                            generator options
=====  ==================  ===============================  =============================================
XMN    nfet_g5v0d10v5      isolated p-well in deep n-well   ``nf`` + 2 fingers, guard ring (BN tap), gate
                                                            contacts on top, metal1 on the ring's right side
XTN    nfet_g5v0d10v5      isolated p-well, above XMN       no guard ring, gate contact at the bottom
XTPN   nfet_g5v0d10v5      isolated p-well, above XTN       as XTN
XGP    pfet_g5v0d10v5      VCC n-well over the deep n-well  no guard ring, gate contact on top
XMP    pfet_g5v0d10v5      switched n-well (BP)             ``nf`` + 2 fingers, guard ring (BP tap), gate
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

A and B are wired as a fishbone. Counted from the left from the outer contact of the left dummy, the pass
fingers' contacts of XMN and XMP are A in odd places and B in even places, and the outer contact of each dummy
takes the net of its other contact. Every contact carries via1 and a 0.32 um metal2 strap over its whole length,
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
that the generator draws on the rings. The gate bar covers the pads of the pass fingers only. Each dummy's gate
pad is joined to the top side of its ring by li, and the cell's Tcl erases the li to metal1 contact on the
dummy pads after flattening and paints their metal1 whole again, so that the gate bar may be drawn out over a
dummy pad to its via stack without touching the dummy's gate. Routing is drawn as rects from the device geometry rather than on the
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

Every size below was written with ``luatap.layout.build_all`` in this release, one size as ``dpp_switch`` and
one as ``dpp_shunt`` in each run, and checked with ``signoff run signoff/dpp.toml --only drc,lvs``. The last
pair of rows is the one that ``make`` draws for the default specification, DRC and LVS clean in ``make signoff``. The area is the
``CELL.area_um2`` figure that the run prints, and the cell size is the GDS bbox. Fingers are given as count x
width in um, L is 0.5 um, and the ties are 1.0 um by 0.5 um. Magic extracts one device per finger, dummy and tie,
which is ten more than the pass fingers. The sizing takes fingers up to 100 um wide (``size.MAX_FINGER_WIDTH``,
the widest bin of the kit's 5 V devices), the widest in the table. Earlier releases drew sizes with gate lengths
of 1.0 um and ties of 2.0 um, which this release has not drawn again.

=========  ============  ===============  ==========  ==========  ====  ====
n pass     p pass        cell (um)        area (um2)  drawn as    DRC   LVS
=========  ============  ===============  ==========  ==========  ====  ====
4 x 32     4 x 96        20.90 x 104.71   2188.4      dpp_switch  pass  pass
17 x 32    17 x 96       41.44 x 104.71   4339.2      dpp_shunt   pass  pass
2 x 64     4 x 96        19.32 x 104.71   2023.0      dpp_switch  pass  pass
6 x 90.67  17 x 96       32.75 x 104.71   3429.3      dpp_shunt   pass  pass
1 x 70.3   3 x 70.3      17.74 x 80.38    1425.9      dpp_switch  pass  pass
5 x 90     14 x 96.43    29.59 x 105.14   3111.1      dpp_shunt   pass  pass
1 x 100    3 x 100       17.74 x 110.08   1952.8      dpp_switch  pass  pass
2 x 100    6 x 100       20.90 x 110.08   2300.7      dpp_shunt   pass  pass
1 x 74.92  3 x 74.92     17.74 x 85.00    1507.9      dpp_switch  pass  pass
5 x 97.88  15 x 97.88    30.38 x 107.96   3279.8      dpp_shunt   pass  pass
=========  ============  ===============  ==========  ==========  ====  ====

The taller pass device sets the height of the cell, and below the deep n-well the cell holds little but the
metal3 straps, so a 100 um p finger makes a cell 110.08 um tall whatever the n fingers. The stacked second
devices of the on ties add 1.78 um to the height of every cell and nothing to its width.

The outermost contact
---------------------

Before this release the extracted switch of 4 x 32 um n and 4 x 96 um p fingers had a worst R_on of 54.3 Ohm
against 38.5 Ohm on its schematic, and the string with extracted switches showed the excess at codes 0 to 16,
where the n side carries the current. The resistance from each source and drain terminal of the extracted pass
devices to its port (the rest of the network open) located it. Every inner contact measured 2.9 to 3.7 Ohm,
while the outermost contact of each pass device measured 89.2 Ohm (n) and 191.6 Ohm (p). The four outermost
contacts therefore carried two of the four n fingers and two of the four p fingers through an extra resistance
larger than a quarter of the finger's own.

The drawn geometry is not the cause. The generator draws the outermost diffusion region exactly as the inner
ones (0.06 um of diffusion, the 0.17 um contact column and 0.06 um of diffusion, 0.29 um in all), with the
same licon cuts. The figure comes from Magic's resistance extraction of a contact that borders a gate on one
side only. ``doc/studies/outer_contact.py`` draws single devices with the kit's generator and extracts them with
the settings that signoff uses (the label of each contact sits on its li at the centre, so the inner figures
include the spread along the li).

================  =======  ==================  ==================
device            fingers  outermost contact   inner contact
================  =======  ==================  ==================
nfet, 8 um        2        11.06 Ohm           11.06 Ohm
nfet, 16 um       2        5.99 Ohm            5.99 Ohm
nfet, 20 um       2        88.41 Ohm           5.12 Ohm
nfet, 32 um       4        88.41 Ohm           3.93 Ohm
nfet, 64 um       2        88.41 Ohm           3.32 Ohm
nfet, 100 um      2        88.41 Ohm           3.21 Ohm
pfet, 32 um       4        191.80 Ohm          8.63 Ohm
pfet, 96 um       2        191.07 Ohm          5.64 Ohm
================  =======  ==================  ==================

From 20 um upwards the outermost contact is joined to its terminal through a fixed 88.41 Ohm (n) or about
191 Ohm (p), about half the resistance of one licon cut (185 Ohm and 585 Ohm in the kit's Magic technology
file), whatever the width. Extending the outer diffusion lowers the figure only slowly (79.5, 66.1 and 55.0 Ohm
for 0.06, 0.2 and 0.4 um more), and a notched extension removed it on one side of the device but not on the
other, so no drawing of the outer region was found that the extraction treats reliably. Metal straps play no
part, because the excess lies between the device terminal and its own contact.

The layout was mended with a dummy finger at each end of both pass devices (see dpp_switch above), which makes
every contact of a pass finger an inner one. The outermost contacts now belong to the dummies, which carry no
current. With the dummies, the same 4 x 32 / 4 x 96 um switch extracts to 40.71 Ohm against 38.47 Ohm on its
schematic at ss_res_high 85 C 2.7 V (+5.8 %), and the 17 x 32 / 17 x 96 um shunt to 9.68 Ohm against 9.05 Ohm
(+7.0 %). What remains is mostly the licon cuts, which the schematic's device models leave out (about 2 Ohm a
32 um n contact column and 2.1 Ohm a 96 um p column), so it shrinks as fingers widen. At the sizes of the default
specification (one 74.92 um n and three 74.92 um p fingers, five 97.88 um n and fifteen 97.88 um p fingers)
the extracted figures lie 4.7 % and 6.3 % above the schematic (the size report of this release, see the cell
reference).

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
shunt 21 x 24 um n and 21 x 72 um p fingers) is drawn by ``make`` and checked by ``signoff run`` as a cell of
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
