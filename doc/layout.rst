Layout primitives
=================

The LNA is laid out from primitives that the project draws itself with klayout.db, each a function of its sizes in beisize/layout/ that returns a cell with its pins labelled on metal and a record of what it drew. Each primitive is signed off as a cell of its own at the size that the LNA uses, by `signoff run signoff/primitives.toml`, on the kit's KLayout DRC deck, Magic and netgen LVS, and a short bench on Magic's extracted netlist.

.. list-table::
   :header-rows: 1

   * - Cell
     - Element
     - Drawn by
     - Ports
     - Size
   * - m1
     - M1
     - beisize/layout/mos.py
     - d, g, s, vss
     - sg13_lv_nmos, 45 fingers of 5 um, l = 0.13 um
   * - m2
     - M2
     - beisize/layout/mos.py
     - d, g, s, vss
     - 10 fingers of 5 um
   * - mb
     - Mb
     - beisize/layout/mos.py
     - d, g, s, vss
     - 2 fingers of 5 um
   * - c1
     - C1
     - beisize/layout/mim.py
     - t, b, vss
     - one cap_cmim, 17.05 x 17.05 um
   * - cbs
     - Cbs
     - beisize/layout/mim.py
     - t, vss
     - three cap_cmim, 56.7 x 56.7 um each
   * - rb2
     - Rb2
     - beisize/layout/rppd.py
     - a, b, vss
     - rppd, w = 2 um, l = 4.7 um
   * - rref
     - Rref
     - beisize/layout/rppd.py
     - a, b, vss
     - rppd, w = 1 um, l = 10.75 um
   * - pad
     - signal pad
     - beisize/layout/pad.py
     - pad, vss
     - 60 um TopMetal2 square over a slotted Metal1 shield
   * - gsg
     - probe pads
     - beisize/layout/pad.py
     - sig, vss
     - ground, signal and ground pads at 100 um pitch

You draw them and their schematics with

    make primitives

which runs `beisize netlist primitives` (build/primitives/CELL.spice from design/lna_sizes.toml, and reference.spice, the same devices under the names ref_CELL for the benches) and `beisize layout primitives` (build/primitives/CELL.gds and CELL.json, the record), which also prints each transistor's gate resistance. `make pictures` draws the pictures below from these files with the kit's layer colours.

Transistor
----------

.. image:: layout/m2.png

`mos.draw_mos(layout, name, MosSize(fingers, finger_width, length))` draws an sg13_lv_nmos with shared source and drain diffusions. Every finger has a poly head and a contact at both ends. Metal1 gate straps above and below the fingers, joined by two side bars, form a closed loop, and pin g sits on the left bar. The source and drain strips go up through Via1 to Metal2 buses, which carry pins s and d. A closed ptap guard ring, 0.5 um wide, surrounds the device and carries vss, which is also the body. A finger count below 1, a width or a length below the kit's least (0.15 um and 0.13 um) or a value off the 5 nm grid is refused before anything is drawn.

.. image:: layout/mb.png

The record holds the gate resistance computed from what was drawn. Each finger is fed at both ends, so its channel poly counts as R_sheet W / (12 L), its two heads in parallel, and its contacts as R_cut / 2n. The strap term assumes that the gate is fed at the middle of the left bar. The sheet and contact values are read from the kit at run time: 7.0 ohm per square of silicided poly from the typical resistor corner, and 0.11 ohm per square of Metal1 and 15 ohm per poly contact from the typical style of the kit's Magic extraction rules.

.. list-table:: Gate resistance from the records of `make primitives` at 75fd9b0, in ohm
   :header-rows: 1

   * - Cell
     - Channel poly
     - Poly heads
     - Contacts
     - Strap
     - Total
   * - m1
     - 0.499
     - 0.081
     - 0.167
     - 0.348
     - 1.094
   * - m2
     - 2.244
     - 0.364
     - 0.750
     - 0.184
     - 3.541
   * - mb
     - 11.218
     - 1.817
     - 3.750
     - 0.147
     - 16.932

Note that for M1 the strap is 70 % of the channel poly, because its 45 fingers hang on one long bar. tests/test_layout_mos.py holds the hand calculation for mb. The LNA's own extraction adds each transistor's figure as a series resistor at its gate (the extraction page).

Guard ring
----------

`ring.draw_ring(cell, layout, inner, width=0.5)` draws a closed ptap ring (Activ, pSD, Cont and Metal1) whose inner edge clears the given box by 0.6 um, the largest of the pSD overhang plus its space to a gate, the wide Metal1 space and the Activ space. Each side has one row of contacts. The ring is one loop on Activ and one on Metal1, which tests/test_layout_mos.py checks along with a ring drawn with a gap.

MIM capacitors
--------------

.. image:: layout/c1.png

`mim.draw_mim_cell` draws one cap_cmim with its top plate on TopMetal1, run up to a TopMetal2 strap (t), its bottom plate on Metal5 with a tab (b) and a ptap tie (vss). A plate above the kit's largest (Mim.g, 5625 um2) is refused.

.. image:: layout/cbs.png

`mim.draw_mim_array` draws Cbs as a row of equal plates, three at the committed sizes. Every plate has its own TopMetal1 and Metal5 piece. The top plates join on one TopMetal2 bus (t), and each Metal5 tab goes down a via stack to the ptap tie (vss), so no plate reaches another through a plate layer.

rppd resistors
--------------

.. image:: layout/rref.png

`rppd.draw_rppd` draws a straight body with a contact head at each end, under pSD, SalBlock and EXTBlock, with a and b on Metal1 and a ptap tie beside it (vss). A width below Rppd.a, a length below Rppd.e or a value off the grid is refused. The body is straight, and the generator draws no bend.

Signal pad and GSG group
------------------------

.. image:: layout/pad.png

`pad.draw_pad` draws a 60 um TopMetal2 square with dfpad and a passivation opening 2.1 um inside its edge (pad). Under it lies a Metal1 comb tied to the substrate 10 um below the pad (vss), outside the kit's recommended pad to Activ space. The comb has eight fingers with 0.6 um slots and is open at the top, so no loop circles the pad. It reaches 8 um past the pad on every side, so that the pad's edge fringe ends on the shield and not in the substrate, and its outer fingers are widened over the pad's edges so that no slot runs along an edge, where the kit's recommended Metal1 exit length (Pad.fR) would refuse it.

.. image:: layout/gsg.png

`pad.draw_gsg` draws ground, signal and ground pads at 100 um pitch on one shield and tie. Each ground pad is strapped down to the shield by a 20 um TopMetal2 strap and a via stack.

Sign-off
--------

signoff/primitives.toml lists the nine cells, and its limits, signoff/primitives.limits.toml, are the project's own, since the specification has none for primitives. Its corners are those of the LNA (typical, slow_hot and fast_cold). The benches are benches/mos.sp and benches/passives.sp with its post script benches/passives_post.py.

- The mos bench biases every transistor cell at VGS 0.55 V and VDS 0.6 V beside its schematic's devices from reference.spice, and prints the difference in drain current.
- The passives bench drives each capacitor with 1 V at 1 GHz and the pad and the GSG group's signal at 5.9 GHz, with every other port at AC ground, and each resistor with 0.1 V. The post script compares C and R with the kit's cap_cmim and rppd formulas at the run's cap and res corners and temperature, from the kit's model files.
- The pad's formula is the plate over the shield with its slots closed, with the kit's TopMetal2 to Metal1 coefficients of the typical Magic style: 3.716 aF/um2 of overlap, 32.318 aF/um of TopMetal2 edge over Metal1 and 4.344 aF/um of Metal1 edge under TopMetal2.

.. list-table:: `signoff run signoff/primitives.toml` at 75fd9b0
   :header-rows: 1

   * - Row
     - Limit
     - Extracted, all three corners
   * - m1_id_pct, m2_id_pct, mb_id_pct
     - -1 to 1 %
     - below 1e-8 %
   * - c1_c_pct
     - -2 to 2 %
     - 1.15 to 1.41 %
   * - cbs_c_pct
     - -2 to 2 %
     - 0.29 to 0.35 %
   * - rb2_r_pct
     - -2 to 2 %
     - -0.28 %
   * - rref_r_pct
     - -2 to 2 %
     - -0.58 %
   * - pad_c_pct
     - -10 to 10 %
     - 0.39 %

Every cell is clean in the kit's DRC deck, and the seven cells with devices match in LVS with their sizes. The same run gives each cell's area.

.. list-table:: Cell areas from the same run, in um2
   :header-rows: 1

   * - m1
     - m2
     - mb
     - c1
     - cbs
     - rb2
     - rref
     - pad
     - gsg
   * - 474.7
     - 193.8
     - 129.5
     - 536.3
     - 13339
     - 27.1
     - 42.9
     - 6046
     - 21882

At typical the pad measures 21.2 fF to vss, and so does the GSG group's signal, against 13.4 fF that the LNA's sizes assume (pad_capacitance_ff), which the LNA layout must take back. C1 reads 1.3 % above its formula at typical, because Magic adds 3.9 fF of wiring from t to vss and 1.7 fF from t to b beside the device.

signoff's LVS refuses the pad and the GSG group with "the schematic holds no device", so their LVS stands as two 'tool:' rows in signoff/pending, and the configuration ends SIGNOFF OPEN. tests/test_pad_extraction.py stands in. It runs `signoff extract` on both, which must keep pad (or sig) and vss apart with only wiring capacitance between them, and it fails a copy of the pad with a via stack down to its shield ("the ports pad and vss are shorted").

Two faults are planted in the configuration, each a patch to a layout generator. rppd_long draws every rppd body 10 % long and fails rb2_r_pct (9.05 to 9.22 %), the only row that its run checks. mos_finger_missing draws every transistor with one finger fewer and fails the LVS of m2 (W = 45 um in the layout against 50 um), and of m1 and mb with it.

Shield and guard-ring check
---------------------------

`beisize check-shield GDS [--cell TOP]` reads a layout, prints every pad, ring, device and spiral that it finds with its place in um, and exits 1 with the place of each fault (2 when the GDS can't be read). `beisize check-shield --help` gives its rules in full. In short:

- Every signal pad has a Metal1 shield on vss that covers at least 90 % of it within its outline (the shield closed by 20 um, the kit's widest Metal1 slit), and the shield holds openings (a solid plate fails). A pad on vss is a ground pad and needs no shield.
- Every transistor lies inside a closed ptap ring on vss, and one closed ring on vss holds every device of the block (transistors, cap_cmim plates and rppd bodies).
- No metal lies within 30 um of a spiral's winding except its own metal and its two lead corridors, straight strips of the lead's width from LA and LB out to the keep-out edge. Metal on the spiral's own nets outside the corridors fails too.

tests/test_shield.py builds each case in a temporary folder: a good GSG group and ring pass, and a pad with no shield, shields of 85 % and 89.8 % (90.2 % passes), a solid shield, a shield off vss, a ring with a gap on Activ or on Metal1, a transistor outside every ring, a vss strip 25 and 29.99 um from a spiral's winding (30.0 um passes) and a lead that leaves its corridor each fail. A missing or garbled GDS fails. tests/test_shield_cells.py runs the check on the drawn pad, GSG group and transistor cells, which pass, and on copies without the shield or without the ring's implant, which fail.

Note that the slots are closed up to the kit's widest Metal1 slit (Slt.b, 20 um) before coverage is measured, so a comb of 1 um strips at a 19 um pitch passes at 96.7 % with Metal1 under only 7 % of the pad. It is listed as beisize:miss:sparse_shield, with its failing case in tests/test_shield.py. The drawn pad's Metal1 covers 93 % of the pad.

The trap fails the check, because C1 sits at L1's leads, 21 to 22 um from the winding and outside the corridors, and no ring holds it. It is listed as beisize:miss:trap_keepout, and the LNA layout must place C1 for both its feed loop and the keep-out.

Feed lines
----------

A feed line adds inductance in series with the cell that it feeds, and for a go-and-return pair the mutual term cancels more than half of it. You count each segment's partial self-inductance and the partial mutual inductance of every parallel pair with beisize/feedline.py, which takes lengths in um and gives pH, after Grover's formulas for a straight bar of rectangular section and for parallel filaments (Grover, Inductance Calculations, straight conductors). The mutual is taken at the geometric mean distance of the two sections, because the plain centre distance reads the loop 3.3 % high in the case below.

.. list-table:: Two 100 um TopMetal2 leads, 10 um wide and 3 um thick, 3 um apart
   :header-rows: 1

   * - Figure
     - beisize/feedline.py
     - Design review
   * - self-inductance of each lead
     - 65.25 pH
     - 65.2 pH
   * - mutual inductance
     - 38.07 pH
     - 38.2 pH
   * - loop, 2 (L - M)
     - 54.35 pH
     - 54.1 pH
   * - self-only sum, 2 L
     - 130.50 pH
     - 130.5 pH

tests/test_feedline.py holds these within 3 % and shows that the self-only sum fails the same test. It also splits a line into two collinear segments of 30 and 70 um, in both orders, and the sum of their self and mutual inductances meets the whole line's within 2.4e-4. Note that for a segment shorter than its width plus its thickness the self-inductance is an estimate only (2 % low at 13 um for this section).

The whole LNA
-------------

.. image:: layout/lna.png

`beisize layout lna` (beisize/layout/lna.py) draws the whole LNA with its pads from design/lna_sizes.toml into build/lna/lna.gds, and writes its record, build/lna/lna.spirals.json, which the extraction reads. The six spirals stand in one row in the generator's orientation, with every marker's lower edge on one line, so that all twelve leads point down into one routing channel. They are placed in signal order, Lg, Ls, L2, L1, Ld and L3, with 85 um between the windings of neighbours, except 235 um between L1 and Ld. L1 is M2's gate network and Ld its drain load, and their mutual inductance feeds M2's drain back to its gate, which at 85 um took S11 over -10 dB at ff_wcs. The devices stand in a row below the channel, each under or beside the lead that it meets.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Placed
   * - rfin probe pads
     - a ground, signal and ground column at the left edge, the signal pad level with Cin's top plate
   * - Cin
     - below the channel, its bottom plate's landing under the LA lead of Lg (g1)
   * - Rref, Mb, Rb1
     - the bias, below the channel between Lg and Ls
   * - M1
     - its source landing under the LA lead of Ls (s1), gate landing to the left (n1), drain landing to the right (y)
   * - Cbs
     - the plates of the primitive in a row under L2, their TopMetal2 bus on s2
   * - C1, C3
     - just outside the keep-outs of L1 and L3, in line with their lead corridors, the top plate under LA and the bottom plate stacked up to LB
   * - C2
     - its bottom plate's landing under the LA lead of L1 (t)
   * - M2, Rb2
     - M2's gate landing under the LB lead of L1 (x), Rb2 beside it
   * - Cout
     - its top plate under the LB lead of L3 (o), and rfout run to the pads
   * - rfout probe pads
     - a ground, signal and ground column at the right edge, beyond the keep-out of L3
   * - vdd and vss pads
     - below the device row, vss left of M1 and vdd between M2 and Ld

The leads run straight down their corridors to 30 um beyond the winding, then step apart to 5 um, because the kit wants that space between wide TopMetal2 lines that run side by side for more than 50 um (TM2.bR). Every net is routed in the channel on one horizontal TopMetal1 track, 10 um wide at a 15 um pitch, with TopMetal2 verticals up from the device landings and down from the leads and a TopVia2 array where each vertical meets its track. Tracks are given by the left-edge rule, with vss on the top track, because the vss lead of Ls must stop above the drain landing of M1. A vertical of one net that would come within 5 um of another net's vertical stops the generator. tests/test_lna_layout.py holds the router to this: spans 5 um apart share a track and 4.99 um apart don't, vss takes the top track in either order of the routes, and two nets' verticals 4.99 um apart are refused while 5.0 um pass. The record lists every vertical and track piece as a feed, a tree from each terminal to the junctions on its track, for the extraction's feed-line R and L.

Every transistor sits in its own ptap ring, which a Metal2 strap joins to a Metal1 vss bus under the device row. The bus also joins the ties of both GSG columns and of the two bottom pads, and a ptap ring, strapped to the bus, closes round the whole block. Note that a Metal1 strap from M2's ring to the bus made the kit's LVS deck lose M2 in flat mode, which signoff runs, while deep mode still found it, so the straps are on Metal2. The port labels sit on the four pads.

The generator checks the row with beisize/layout/coupling.py before it draws. The gap between the windings of every pair must be at least 50 um, and the coupling factor of every pair, from Neumann's formula on the centre lines of the turns and the spiral model's L, at most 0.02. A pair that breaks either stops the generator with the pair and its figure. tests/test_coupling.py holds the mutual inductance of two coaxial single-turn octagons within 0.1 % of Maxwell's formula for the loops of equal area, and tests/test_lna_layout.py refuses a row at a 49.9 um gap and a row at a 50.5 um gap, where the most closely coupled pair passes 0.02.

`beisize layout lna` on the committed sizes prints the block's size and every pair's gap and coupling. The block is 2164.34 um by 665.42 um to the outer edge of its ring, 1.4402 mm2, which misses the stretch row paper_area_um2 (at most 0.69 mm2) by a factor of 2.09. The single row of spirals sets the width, and it is the price of leads that all point one way, because the trace check expects every spiral in the generator's orientation (the spiral extraction page) and a two-row floorplan would leave the lower row's leads pointing away from the channel.

.. list-table:: Spiral pairs of the committed sizes, from `beisize layout lna` and `beisize extract lna`
   :header-rows: 1

   * - Pair
     - Gap between windings (um)
     - Coupling factor
     - Mutual inductance (pH)
   * - Lg and Ls
     - 85.00
     - 0.01273
     - -12.1
   * - Lg and L2
     - 452.31
     - 0.00072
     - -1.1
   * - Lg and L1
     - 744.16
     - 0.00019
     - -0.2
   * - Lg and Ld
     - 1152.95
     - 0.00007
     - -0.1
   * - Lg and L3
     - 1434.23
     - 0.00004
     - -0.0
   * - Ls and L2
     - 85.00
     - 0.01400
     - -15.5
   * - Ls and L1
     - 376.85
     - 0.00130
     - -1.1
   * - Ls and Ld
     - 785.64
     - 0.00031
     - -0.3
   * - Ls and L3
     - 1066.92
     - 0.00015
     - -0.1
   * - L2 and L1
     - 85.00
     - 0.01078
     - -15.4
   * - L2 and Ld
     - 493.79
     - 0.00063
     - -1.0
   * - L2 and L3
     - 775.07
     - 0.00022
     - -0.2
   * - L1 and Ld
     - 235.00
     - 0.00232
     - -2.9
   * - L1 and L3
     - 516.28
     - 0.00047
     - -0.3
   * - Ld and L3
     - 85.00
     - 0.01131
     - -8.7

The mutual inductance is signed for currents from LA to LB in both spirals. Every spiral is a copy placed by translation, so every pair couples negatively. Neighbours 85 um apart couple most, from 0.0108 (L2 and L1) to 0.0140 (Ls and L2), all under the limit of 0.02, and L1 and Ld, 235 um apart, couple with 0.0023 (-2.9 pH). The extraction with the feeds' inductance carries every pair's mutual, and the extraction that signoff judges carries none (the extraction page).

`signoff run signoff/lna.toml` on the sizes of the seed-7 search, drawn with L1 and Ld 235 um apart, found the block clean in the kit's DRC deck (density rules and antennas aside, as for every cell), matched it in LVS on the kit's KLayout deck, which signoff runs in flat mode for a cell with spirals, and accepted the own extraction against Magic's capacitance (pex). It gives the block's bounding box as 1.4419 mm2. `beisize check-shield build/lna/lna.gds --cell lna` passes with 8 pads, 4 rings, 14 devices and 6 spirals, and CI runs it as `make check-lna-layout`. The rows that the extraction is judged on are on the LNA page (After extraction).
