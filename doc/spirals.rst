Spiral extraction and trace check
=================================

The project's spirals are symmetric octagons on TopMetal2 with a TopMetal1 bridge at each crossing, drawn by beisize/layout to the convention of the spiral geometry page. The kit's KLayout LVS deck reads their turns, width, spacing and inner diameter truly, but it drops the metal inside the marker from connectivity, and Magic does not extract them at all. The netlist that sign-off simulates is therefore the project's own. You make it with ``beisize extract``, which runs the kit's KLayout LVS deck, traces every spiral in the drawn metal and adds the wiring capacitance of each net.

Running the extraction
----------------------

From the project's root, after the layout and the schematic netlist are built, run::

    beisize extract trap --build build/trap

The command reads four files and writes one.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - Use
   * - build/trap/trap.gds
     - layout, traced and run through the kit's deck
   * - build/trap/trap.spice
     - xschem netlist, which sets the port order, the net names and the instance names
   * - build/trap/trap.spirals.json
     - the generator's record of each spiral
   * - design/trap_sizes.toml
     - the sizes, which each spiral must meet within 1 % in L
   * - build/trap/trap_extracted.spice
     - the extracted netlist (written only when every step passes)

The steps run in this order, and the first that fails stops the command with a message and a non-zero exit. An older trap_extracted.spice is deleted before the first step, so a failed run leaves none behind.

#. The spiral instances of the schematic must carry the sizes of design/trap_sizes.toml.
#. Each spiral of the GDS is traced and held to the sizes and to the record (see below).
#. A reference netlist is written for the kit's deck, with each spiral as the deck's inductor with the schematic's w, s, d and nr_r, and each cap_cmim as it is.
#. The deck runs in deep mode in a fresh folder, build/trap/extract_lvs. Its log must carry the match line, and every net and device of its cross-reference must match.
#. The deck's extracted netlist is read, flattened and named after the schematic.
#. The wiring capacitance of each net is computed from the drawn shapes.

The netlist starts with a comment that names the command and its inputs. Its lines are these.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Line
     - Content
   * - ``.subckt trap t x vss``
     - the schematic's port order and net names
   * - ``XL1 t x vss inductor2 w= s= d= nr_r= plates=0``
     - each spiral, la lb sub, with the geometry traced from the drawn metal, in metres
   * - ``CpL1a t vss ...`` and ``CpL1b x vss ...``
     - the spiral's plate capacitance to the substrate, half at each end, from the traced geometry
   * - ``XC1 t x cap_cmim w= l= m=1``
     - each MIM as the deck measured it, top plate first
   * - ``Cw1 t vss ...``
     - the wiring capacitance of each net except the substrate net, in F

What the kit's tools make of a spiral
-------------------------------------

signoff runs the kit's KLayout deck for a cell with an inductor2 and compares w, s, d and nr_r with the schematic, which carries the drawn geometry. The deck counts the TopMetal2 pieces inside the marker as turns, takes w and s as the least TopMetal2 width and gap, and takes d as the outer diameter less 2 (n - 1) s + 2 n w. With a piece a turn, that is the drawn geometry. ``beisize extract --read-back`` draws one spiral of each of four sizes in a probe cell with a substrate tie, runs the deck in deep mode against the drawn geometry in build/read_back, and prints what it read.

.. list-table::
   :header-rows: 1

   * - Drawn n, w, s, d (um)
     - Read n, w, s, d (um)
     - LVS against the drawn geometry
   * - 1, 10, 3, 60
     - 1, 10, 3, 60
     - match
   * - 2, 10, 3, 140
     - 2, 10, 3, 140
     - match
   * - 3, 8, 3, 100
     - 3, 8, 3, 100
     - match
   * - 4, 8, 3, 120
     - 4, 8, 3, 120
     - match

The test suite runs the same read-back for n = 1, 2 and 3, and a two-turn spiral against a schematic of three turns must fail LVS. For n = 1 the deck takes s from the gap between the two leads, which the generator draws s wide.

The deck still can't see some faults. It matched a three-turn probe with a TopMetal1 strip and two TopVia2 arrays shorting two turns, and with one landing's TopVia2 array deleted (tests/test_extract.py). The later design review of this shape (findings S1 and S2 of the design review page) adds a TopMetal2 patch that keeps the piece count, the least width and gap and the box, and a din within the deck's 5 % tolerance, which for L1 moves the notch out of its window. The trace check below fails each of these, and tests/test_spiral_trace.py holds a case for each.

Some properties of the deck were found on the earlier one-strip trap (n = 3, w = 8 um, s = 3 um, din = 70 um, C1 16 x 16 um) and do not depend on the spiral's shape. The deck ran as::

    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=trap.gds \
        --run_dir=RUN --topcell=trap --run_mode=deep --netlist=REFERENCE

Magic ran with the kit's magicrc (``magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc``) on a script that reads the GDS, flattens the cell (``flatten`` and ``load``), runs ``extract all`` and writes the netlist with ``ext2spice lvs``, ``ext2spice cthresh 0`` and ``ext2spice -o``. The "hierarchical" row leaves out the flatten.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Run
     - Result
     - Meaning for LVS and extraction
   * - reference with model ``inductor2``
     - no match
     - Run directly, the deck pairs only a reference that names its class, ``inductor``. beisize writes it so. signoff pairs the schematic's inductor2 with the deck's class itself.
   * - reference with the inductor pins swapped
     - no match
     - The pins are not interchangeable. The deck numbers them from left to right by their IND pins, so beisize orders them the same way.
   * - reference with the MIM plates swapped
     - no match
     - cap_cmim lists the top plate first, and the deck holds it to that.
   * - reference from the schematic
     - match, with the exit code 0 for a mismatch as well
     - beisize reads the verdict from the log and the cross-reference, never from the exit code.
   * - ``magic``, flattened, ``extract all``
     - no inductor, t and x merged as one net, ``X0 x x cap_cmim``, 39.65 fF to vss
     - Magic's netlist cannot stand for a cell with a spiral, which is why the simulated netlist is the project's own.
   * - ``magic``, hierarchical, ``extract all``
     - the same merge, 8.26 fF to vss
     - The spiral cell's capacitance is dropped, so use the flattened run for comparisons.
   * - ``magic``, flattened, ``extract all``, spiral metal inside the marker deleted
     - t 3.34 fF and x 9.70 fF to vss, 1.29 fF between t and x
     - These are the wiring figures that the project's own extraction was compared with.

Wiring capacitance
------------------

beisize connects the metals from Metal1 to TopMetal2 through their vias, with TopMetal1 and TopMetal2 inside the IND markers left out as the deck leaves them out, and names each net by its label. Every net with wiring needs a label, and a label on two unconnected pieces is an error. For each net it takes the shapes outside the IND markers and the MIM bodies. Where two layers of the net overlap, only the lower one counts, because it shields the upper one from the substrate. Each layer then adds the Sakurai and Tamaru capacitance of a conductor over a ground plane.

    C = eps0 epsr (1.15 A / h + 1.40 (t / h)^0.222 P)

Here h is the height of the conductor's bottom over the substrate, t its thickness and epsr the series permittivity of the dielectrics below it, all read from the kit's sg13g2_typ.itf. A is the counted area and P the length of its drawn edges, leaving out edges where a marker, a MIM body or a lower layer of the net cuts the shape. The capacitance is put between the net and the substrate pin of the spirals (vss). The test suite compares one net of a small layout with a hand calculation of the same sum.

On the earlier one-strip trap, the figures compared with Magic's run on the layout with the spiral metal deleted as follows.

.. list-table::
   :header-rows: 1

   * - Net
     - beisize
     - Magic
     - Ratio
   * - t (MIM top plate)
     - 1.06 fF
     - 3.34 fF
     - 0.32
   * - x (MIM bottom plate and Metal5 tab)
     - 6.74 fF
     - 9.70 fF
     - 0.69
   * - t to x
     - not extracted
     - 1.29 fF
     -
   * - sum
     - 7.80 fF
     - 14.33 fF
     - 0.54

Most of the difference on t is the TopMetal1 top plate and the TopMetal2 landing over the MIM, which Magic counts to the substrate although the Metal5 bottom plate lies between them. beisize leaves them out as part of the device body. Magic's figure for the layout as drawn, 39.65 fF, also holds the TopMetal2 of the winding. The extraction therefore writes the spiral's plate capacitance as two capacitors of its own and places the model with plates=0, so that signoff counts the winding as wiring too. For the trap of design/trap_sizes.toml (n = 2, w = 10 um, din = 141.77 um, symmetric), `signoff run signoff/trap.toml` counted 43.09 fF of wiring in the extracted netlist and passed its comparison with Magic. `beisize extract trap` on the same layout prints 1.36 fF on t and 5.32 fF on x.

The trace check
---------------

The trace check answers what LVS cannot. The deck ignores the metal inside the marker and holds d only within 5 %, so the check measures each spiral from the drawn TopMetal2, TopVia2 and TopMetal1 inside its IND marker, never from the record. You can run it alone::

    python3 -m beisize.checks.spirals --gds build/trap/trap.gds --sizes design/trap_sizes.toml \
        --record build/trap/trap.spirals.json

It finds the LA and LB pins on the marker edge, then follows the winding from LA. Every TopMetal1 piece must be a bridge that TopVia2 joins to two different TopMetal2 pieces, at its two ends only, and the path must run from LA over the bridges through every TopMetal2 piece once to LB. It then measures the winding along rays from its centre at 0 and 180 degrees and on the four diagonals, and with two vertical probes across the top and bottom flats clear of the crossings. The rings give n, which must equal the number of TopMetal2 pieces, the strips give w, the gaps give s (the lead gap for n = 1), and the innermost strips give din across x and across y. The outer diameter must follow from these, and the six margins must agree. Each piece is then tested for strip width, and each landing must carry the full TopVia2 array. The traced L comes from beisize.spiral.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Failure
     - Cause
   * - open
     - a bridge joined to TopMetal2 at fewer than two places, a landing with fewer cuts than its array, or a path from LA that never reaches LB
   * - short
     - a TopMetal2 or TopMetal1 piece with a hole (two halves of one piece joined, or the one-turn ring closed across its opening), a bridge with a via away from its ends or both ends on one piece, or a branch or loop in the path
   * - extra bridge
     - more TopMetal1 pieces than the TopMetal2 pieces less one, for instance a strip joining two turns
   * - metal across the marker edge
     - TopMetal1 or TopMetal2 crosses the marker edge away from the LA and LB pins
   * - stray metal
     - a TopMetal2 piece off the path, a TopVia2 not on both metals, or any TopVia1 inside the marker
   * - strip
     - a piece wider than the strip by more than 0.01 um, or narrower than it
   * - shape
     - rays and probes that disagree on the ring count, the widths, the spacings, din across x and y, the outer diameter or the margins by more than 0.01 um
   * - sizes
     - turns differ, or w, s, din or margin differ from the sizes by more than 0.01 um
   * - L
     - the traced L is more than 1 % from the L of the sizes
   * - record
     - turns or bridges differ, or w, s, din, margin or the marker box differ from the record by more than 0.01 um

Each marker is paired with the record entry whose marker box it overlaps most. A missing GDS, a missing or unreadable record and a record entry without a marker all fail the check. ``beisize extract`` runs the check before the deck and writes no netlist when it fails.

The check expects the spiral in the generator's orientation, with the leads on the bottom flat, and it fails a rotated or mirrored instance. A bump on a strip shaped like the outer side of a bend, with each edge no longer than one width, can pass its strip test.
