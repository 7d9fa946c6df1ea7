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
   * - Pins
     - li1 over x = 0.23 + 0.46 k and tracks 2 and 3
     - the router reaches every pin from met1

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
where the diffusion between them is shared without a contact. Diffusion runs
0.26 um past the last gate (poly.7, 0.25) and stays 0.135 um from the side
edges, half of difftap.3. Diffusion contacts are enclosed by 0.06 um across
the band (licon.5c), so a contact strapped to a rail sits next to the rail and
a signal contact sits next to the gate-contact row.

One poly contact head (0.27 by 0.33 um) fits in the gate-contact row in
height. Head centres stay 0.48 um apart, and a head stays 0.42 um from any
poly line that it does not contact, both from poly.2. The fingers of one
device share one head through a 0.15 um poly bar in the row. The two-finger
inverter is 1.38 um wide, three sites.

4. Tap and Filler Cells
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
