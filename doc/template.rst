.. ----------------------------------------------------------------------------
.. template.rst     Row template datasheet
.. ----------------------------------------------------------------------------

=========================
Prelix Row Template
=========================

1. Design
=========

Every Prelix row cell is drawn on one template for the sky130A process. The
cell is 2.04 um high, six met1 pitches of 0.34 um, and a whole number of
0.46 um sites wide. The site is ``prelix_core`` (0.46 by 2.04 um, CLASS CORE,
SYMMETRY Y), so rows flip about the rails as the kit's rows do. Cells carry
no well ties; the tap cell ``prelix__tap_1`` ties the wells and is placed by
the flow. All constants live in ``prelix/template.py``, and no other module
holds a layer number or a template coordinate.

2. Fixed Coordinates
====================

The coordinates below are measured from the cell's lower left corner, in um.
Each is set by the rule in the last column. The rule numbers are those of the
sky130A Magic and KLayout decks.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Item
     - Value
     - Rule that sets it
   * - VGND, VPWR met1 rails
     - 0.48 wide, centred on y = 0 and 2.04
     - kit rail width, so the kit's power-grid rules apply
   * - li1 rails
     - 0.17 wide, centred on y = 0 and 2.04
     - li.1; an mcon every 0.46 from x = 0.23
   * - N diffusion band
     - y = 0.235 to 0.655
     - poly end cap 0.13 (poly.8) plus 0.105, half of poly.2
   * - P diffusion band
     - y = 1.255 to 1.805
     - the same margin at the top edge
   * - Gate-contact row
     - licon centre y = 0.93
     - 0.19 to N diffusion (licon.14), 0.24 to P diffusion (licon.9 with psdm.5a, 0.235)
   * - npc band
     - y = 0.745 to 1.115
     - encloses the gate licon by 0.1, 0.15 from N diffusion licons (licon.4, 0.09)
   * - nwell
     - y = 1.02 to 2.23, 0.19 past each side
     - 0.365 from N diffusion (difftap.9, 0.34), 0.235 around P diffusion (difftap.8, 0.18)
   * - Implant edge
     - nsdm below y = 1.125, psdm above
     - 0.13 from P diffusion (nsd.7), 0.47 from N diffusion (psd.7), 0.11 from the gate licon (licon.9)
   * - Implant overhang
     - 0.19 past each rail
     - half of nsdm.2 and psdm.2, so rows share one implant band at each rail
   * - hvtp
     - y = 1.02 to 2.23
     - encloses every pfet, all pfet_01v8_hvt, by 0.235 (hvtp.3, 0.18)
   * - areaid.sc (81/4)
     - whole outline
     - standard-cell rules and device names in Magic
   * - Horizontal tracks
     - met1, pitch 0.34, offset 0.17
     - tracks 0 and 5 lie under the rails, tracks 1 and 4 are 0.20 clear of them (m1.2, 0.14)
   * - Vertical tracks
     - met2, pitch 0.46, offset 0.23
     - site grid
   * - Signal contacts
     - licon centre y = 0.43 (N) and 1.61 (P)
     - li1 ends on track 1 and 4 and stays 0.17 from the head li1 and track 3 (li.3)
   * - Supply contacts
     - licon centre y = 0.38 (N) and 1.66 (P)
     - 0.06 inside the diffusion (licon.5c), strapped to the rail in li1
   * - Pins
     - li1 over x = 0.23 + 0.46 k and two neighbouring tracks of 1 to 4
     - the block router reaches every pin from met1 (section 6)

3. Devices and Columns
======================

A finger holds at most 0.42 um of nfet in the N band and 0.55 um of pfet in
the P band. A device narrower than its band keeps the edge on the rail side,
so the gap to the gate-contact row only grows. The device names depend on the
width as the following table shows.

=========================================  ===================  ==============================================
Device                                     Width a finger, um   Reason
=========================================  ===================  ==============================================
``sky130_fd_pr__nfet_01v8``                0.42                 first model bin at L = 0.15 um
``sky130_fd_pr__special_nfet_01v8``        0.36 to 0.41         Magic's name for a narrower nfet under areaid.sc
``sky130_fd_pr__pfet_01v8_hvt``            0.42 to 0.55         first model bin to the P band height
=========================================  ===================  ==============================================

A request for ``nfet_01v8`` below 0.42 um is refused before any simulation,
because ngspice finds no model bin for it. Widths snap to 0.01 um.

Gate columns are placed at the contacted pitch of 0.42 um (poly 0.15, licon
0.17 and 0.05 to each gate, licon.11 for standard-cell gates) and at 0.36 um
where the diffusion between them is shared without a contact. Where the two
gates of a shared diffusion differ in width, the wider part of the diffusion
starts 0.075 um from the narrower gate's poly (poly.4) and runs 0.25 um to
the wider gate (poly.7), so those gates stand 0.325 um apart (a pitch of
0.475 um). Diffusion runs 0.26 um past the last gate (poly.7, 0.25) and stays
0.135 um from the side edges, half of difftap.3. Diffusion contacts are
enclosed by 0.06 um across the band (licon.5c), so a contact strapped to a
rail sits next to the rail and a signal contact sits next to the gate-contact
row.

One poly contact head (0.27 by 0.33 um) fits in the gate-contact row in
height. Head centres stay 0.48 um apart, and a head stays 0.42 um from any
poly line that it does not contact, both from poly.2. Neighbouring columns of
one gate net share one head through a 0.15 um poly bar in the row. A head
either overlaps its own line or stands at least 0.21 um clear of it, because
a smaller gap is a poly.2 notch, and it jogs at most 0.30 um past the outer
line of its group.

The space between the bands is too low for two heads one above the other.
From poly.4 the poly of the gate-contact zone lies between y = 0.73 and 1.18
(0.45 um), and two bars with poly.2 between them need 0.51 um. A column
therefore never carries an N gate and a P gate of different nets. A band
without a device at a column keeps its diffusion running under it as one
node, and that column's poly stops in the gate-contact row (y = 0.105 to
1.095 for an N device alone, 0.765 to 1.935 for a P device alone). A
long-channel device (a keeper, up to L = 1.0 um) is a column of its own
length, and its neighbours keep the contacted or shared spacing from its
edges.

4. Drive per Width
==================

The sizing loop searches nfet fingers of 0.36, 0.38, 0.40 and 0.42 um and
pfet fingers of 0.42, 0.46, 0.50 and 0.55 um, all at L = 0.15 um, while the
kit's ``sky130_fd_sc_hd__inv_1`` holds a 0.65 um nfet and a 1.0 um pfet. The
drive bench (``benches/drive.sp``) gives each device its own source and
measures its saturation current, with gate and drain at VDD for an nfet and
at 0 for a pfet. The following table lists that current per um of width and
its ratio to the kit device of the same kind, at tt (1.80 V, 25 C) and ss
(1.60 V, 100 C).

===========================================  =========  =========  =========  =========  =========
Device                                       Width, um  tt, uA/um  tt, ratio  ss, uA/um  ss, ratio
===========================================  =========  =========  =========  =========  =========
``sky130_fd_pr__special_nfet_01v8``          0.36       511.1      1.122      232.2      0.873
``sky130_fd_pr__special_nfet_01v8``          0.38       509.6      1.119      235.8      0.886
``sky130_fd_pr__special_nfet_01v8``          0.40       495.2      1.087      235.2      0.884
``sky130_fd_pr__nfet_01v8``                  0.42       441.4      0.969      237.2      0.892
``sky130_fd_pr__nfet_01v8`` (kit inv_1)      0.65       455.6      1.000      266.0      1.000
``sky130_fd_pr__pfet_01v8_hvt``              0.42       132.0      0.987      72.7       0.856
``sky130_fd_pr__pfet_01v8_hvt``              0.46       132.2      0.989      76.1       0.896
``sky130_fd_pr__pfet_01v8_hvt``              0.50       131.9      0.986      78.2       0.920
``sky130_fd_pr__pfet_01v8_hvt``              0.55       131.1      0.980      77.2       0.909
``sky130_fd_pr__pfet_01v8_hvt`` (kit inv_1)  1.00       133.7      1.000      84.9       1.000
===========================================  =========  =========  =========  =========  =========

At ss every searched width delivers 0.86 to 0.92 of the kit's current per
um, and the over-bound lines of the sizing loop cite these ratios. At tt the
special nfets are 9 to 12% stronger per um than the kit's nfet, the 0.42 um
nfet is 3.1% weaker, and the pfets are 1 to 2% weaker.

The figures are those of ``make drive`` on the development machine on
2026-12-20, at commit 2d54c72. A gate sweep of the
0.42 um nfet with its drain at VDD (``tests/cases/drive_check.sp``) gives the
bench's figure within 1e-7 at both corners, and ``python -m prelix.drive``
fails when the two are more than 1% apart. The bare kit devices agree with
the devices of the kit's inv_1, measured in the same run, within 1e-8.

5. Tap and Filler Cells
=======================

The tap cell ties nwell to VPWR through an n+ tap and the substrate to VGND
through a p+ tap. Its implants are islands that must stay 0.38 um from the
same implant of every cell beside, above and below it, as the following table
lists, in um over the whole cell width.

==========  ==================  =====================================================
Layer       y                   Reason
==========  ==================  =====================================================
nsdm        -0.19 to 0.19       shared band at the VGND rail
psdm        0.19 to 0.745       0.38 below the row's psdm edge (psdm.1)
nsdm        0.745 to 1.85       joins the row's nsdm at the sides
psdm        1.85 to 2.23        shared band at the VPWR rail
p+ tap      0.32 to 0.615       0.13 from nsdm on both sides (nsd.7)
n+ tap      1.255 to 1.72       0.13 from psdm (psd.7), nwell around it by 0.235
==========  ==================  =====================================================

Between these limits a p+ tap of the least area, 0.07011 um2 (psd.10b), does
not fit in one site, because its width is held to 0.19 um by difftap.3 to the
neighbours' diffusion. The tap cell is therefore two sites (0.92 um) wide.
The filler ``prelix__fill_1`` is one site wide and holds only the rails,
wells, implants and hvtp.

Magic measures the latch-up distances (LU.2 and LU.3, 15 um) from the tap
contact, which sits in the middle of the two-site cell. The flow must
therefore place taps at most 14 um apart (``tapcell -distance 14``); a tap
placed 15 um from the row start leaves diffusion 15.045 um from the contact.
Cell LEF views declare SYMMETRY X Y, without which the flow's tap placement
skips the mirrored rows.

6. Stick Step
=============

A cell is drawn from its schematic in the stages of the following table.
Each stage is a module of ``prelix/stick/`` and passes plain data to the
next.

==========  ==========================================================================
Stage       Work
==========  ==========================================================================
read        Fingers with width, length, model and the net on each terminal
group       Channel-connected groups, joined through nets other than the supplies
order       Columns along common Euler paths, fewest strips first, then most strip
            ends on a supply, for the whole cell, its mirror and the groups one by
            one, and an order with the fingers of each input side by side
place       Column centres at the contacted (0.42 um), shared (0.36 um) or width-step
            (0.475 um) pitch, diffusion contacts, head groups and their windows, the
            cell width in sites
route       The grid graph below, joined by negotiated congestion
write       Diffusion, poly, heads, contacts, wiring and pins as a cell layout, then
            GDS and LEF
==========  ==========================================================================

The router's graph has a vertical line at every diffusion contact, 0.14 um
each side of it, every poly line, every site grid line, every candidate head
and 0.17 um inside each side. Its rows are tracks 1 to 4 and the gate-contact
row. A vertex is an li1 square, a met1 square, an mcon with its met1 pad
(0.29 by 0.23 um), a candidate head, or a candidate pin. Every vertex carries
the set of vertices whose shapes on a shared layer come closer than the
layer's spacing in both x and y (li1 0.17, met1 0.14, mcon 0.19, poly
0.21 um). Two nets may not hold vertices of one set. Two heads or two mcons
of one net may not either, and two li1 or met1 shapes of one net may not meet
at a corner closer than the spacing. A vertex or wire too close to a rail,
strap or contact of another net is removed for that net. Shapes of one net
that face each other across less than the spacing are bridged when drawn.

Each gate group is a terminal that any one of its candidate heads meets, so
the router chooses the heads. Nets are routed one at a time and ripped up for
up to 40 passes, stopping after 12 passes without fewer shared places, with a
history cost of 0.5 added to every vertex that was overused
and a present cost that doubles each pass. Wiring costs 1.0 a um in li1, 2.5 a
um in met1 and 0.6 a via, so met1 is used where li1 does not close. A route is
accepted only with no overused vertex. The drawn wiring is then checked once
more against the spacing rules and m1.6, and a failure rejects the attempt.

The placer tries, narrowest first, every ordering with 0 to 3 extra sites
and each use of the slack: most signal contacts on grid lines, centred, left,
right, all slack in front of one head group, or shared among the gaps between
head groups. The order with each input's fingers side by side goes first when
it needs fewer heads, because an input with two heads needs a wire across the
cell. Up to 14 placements of one width get 10 router passes each, and when
none routes, the three with the fewest shared places run on to 40 before a
wider width is tried. The build stops after 64 placements with the nets and
places still shared in the last one. The build prints the attempt, the ordering, the slack mode
and the router passes of every cell.

Every input and output pin is an li1 shape over one site grid line and two
neighbouring tracks of 1 to 4. No other net has an mcon or met1 on those
tracks or the tracks next to them within 0.46 um of that grid line, so the
block router's access via and its pad (0.29 by 0.23 um) have room. Every li1
and met1 shape of a pin's net is a shape of the pin in the LEF, and all other
li1 and met1 is OBS. Pins are li1 only.

The cells drawn by the stick step are listed in the following table, with the
widths written by ``make cells`` in CI and the kit twin's width.

=================  ==========  ============  ====================================================
Cell               Width, um   Kit twin, um  Layout
=================  ==========  ============  ====================================================
prelix__inv_1      1.38        1.38          two fingers, one head
prelix__inv_2      2.30        1.38          four pfet fingers over two nfet fingers
prelix__conb_1     1.84        1.38          diode-connected gate holders, two HI fingers
prelix__nand2_1    1.38        1.38          one strip, all signal wiring in li1
prelix__nor2_1     1.38        1.38          one strip, all signal wiring in li1
prelix__nor3_1     2.30        1.84          one strip, a spare site between B and C, Y in met1
prelix__buf_2      2.30        1.84          one strip, two fingers a stage
=================  ==========  ============  ====================================================

buf_2 with one first-stage finger and three output fingers did not route in
five sites under the pin keepout, because the net from the first stage to the
second must cross the keepout of pin A in met1 (Prelix Design Review,
section 7, finding S3). With two fingers a stage, which the delay bound
needs, it routes in five. nor3_1 does not route in four sites.
Its middle head is pinned to its line by the 0.42 um head-to-poly rule, so the
output's one crossing of the gate-contact row has room only between heads that
a pin keepout or a strap then blocks. The five-site layout puts the spare site
between B and C.

The nand2_1, nor2_1 and nor3_1 devices are one finger each at the widest
that the bands hold (0.42 um nfet, 0.55 um pfet), against 0.65 and 1.0 um in
the kit's cells, because one finger a device is what fits the kit's width.
