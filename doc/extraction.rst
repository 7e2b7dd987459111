Extraction of the LNA
=====================

The netlist that sign-off simulates for a cell with spirals is the project's own extraction. It takes the devices, their sizes and the net names from the kit's KLayout LVS deck, puts the spiral model in place of each inductor with the traced geometry, and adds the wiring capacitance, the pads, the gate resistance and the feed lines from the layout record. The spiral steps are described on the spiral extraction page. This page covers the other devices and the parasitics.

Running it
----------

From the project's root, after the layout, its record and the schematic netlist are built, run::

    python3 -m beisize.extract lna --build build/lna

The command reads build/lna/lna.gds, build/lna/lna.spice, build/lna/lna.spirals.json and, where the cell has spirals, design/lna_sizes.toml, and writes two netlists. Older netlists are deleted first, so a failed run leaves none.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Netlist
     - Content
   * - build/lna/lna_extracted.spice
     - devices, wiring, pads, gate resistors and the feeds' resistance, which signoff judges (see below)
   * - build/lna/lna_extracted_inductive.spice
     - the same with each feed's self-inductance in series, the couplings between feeds and the spirals' mutual inductance, which the search and `beisize judge` carry (`beisize optimise lna --parasitics`)

A cell without feeds, such as the trap, gets the first netlist only. ``beisize extract CELL --build FOLDER`` does the same through the project's command line, which passes no ``--sizes`` or ``--out``.

Netlists are read with spicelib. The deck writes device names with ``$`` (``M$1``), nets with ``\$`` and its inductors with a number in place of an element letter (``2$2``), which spicelib can't read, so each element of the deck's netlist is renamed before spicelib sees it. spicelib also drops a subcircuit without ``.ends`` and a parameter it can't read without a word, so both are checked against the file, and every failure names the file and line.

Devices
-------

The reference netlist for the deck names each device with its element letter, because the deck reads an ``X`` line as a subcircuit call. A MOS written as ``XM1`` failed LVS, and as ``M1`` it matched.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Model
     - Reference line for the deck
     - Extracted line
   * - sg13_lv_nmos
     - ``MM1 d g s b sg13_lv_nmos w=260u l=0.13u ng=52 m=1``
     - ``XM1 d M1_gate s b sg13_lv_nmos w= l= ng= m=1 as= ad= ps= pd=``, junctions as the deck drew them
   * - rppd
     - ``RRb2 a b sub rppd w=2u l=1.65u m=1 b=0``
     - ``XRb2 a b sub rppd w= l= m=1 b=0``
   * - cap_cmim
     - ``CC1 top bottom cap_cmim w=16.25u l=16.25u m=1``
     - ``XC1 top bottom cap_cmim w= l= m=1``
   * - inductor2
     - ``LL1 first second sub inductor w= s= d= nr_r=``
     - ``XL1 la lb sub inductor2 ... plates=0``, with the plates as two capacitors

Each extracted device is paired with its schematic instance through the deck's cross-reference, and its pins are put on the schematic's nets. The drain and source of a MOS and the two ends of an rppd are interchangeable, so they are written in the schematic's order. The deck merges equal MIMs in parallel into one device with m, such as the seven Cbs plates, and the extraction lists each plate again under its own name.

Parasitics
----------

Each net's wiring capacitance to the substrate is computed from Metal1 to TopMetal2 as the spiral extraction page describes. Nets need no labels, because each piece of metal takes the name of the deck's net that it lies on, found by probing the deck's LVS database. The TopMetal2 inside a pad's box is left out, because the pad has its own capacitance.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Parasitic
     - Source
     - Written as
   * - gate resistance
     - gate_resistance_ohm total of each transistor in the record
     - ``RgM1 n1 M1_gate 1.0262``
   * - pad
     - plate formula of beisize.passives on the drawn pad over its closed Metal1 shield
     - ``Cpad1 rfin vss ...`` for each signal pad
   * - feed resistance
     - centre-line length over width times the sheet resistance of the layer in the kit's ITF
     - ``Rf1 from middle ...``
   * - feed inductance
     - partial self-inductance of each straight piece, with twice the mutual of parallel pieces of the same feed
     - ``Lf1 middle to ...``
   * - feed coupling
     - partial mutual inductance of every pair of parallel pieces of two feeds
     - ``Kf1_2 Lf1 Lf2 k``
   * - spiral coupling (inductive netlist only)
     - Neumann's formula on the turns' centre lines at the traced centres, signed for currents from LA to LB
     - ``LkL1 t t_L1_coil ...``, ``XL1 t_L1_coil ... lout=... crossing=0``, ``CxL1 t x ...`` and ``KkL1_Ld LkL1 LkLd k``

A feed runs from its ``from`` to its ``to`` terminal, each a device pin (``M1.g``), a pad (``pad.rfin``), a junction of the feed's net (``t.j0``) or a numbered group fed as one (``Cbs.top`` for Cbs1, Cbs2 and so on). A terminal that is none of these, or a pin on another net, fails. The feeds of a net join their ends into a tree, in which a pad, or else the first end listed, keeps the net's name and every other end gets a node of its own. A feed of no length joins its two ends. The gate resistor sits between the gate's node and the gate.

Each spiral's winding sense is read from its traced ports. The two leads leave side by side, so a current from LA to LB goes the long way round, and two spirals copied by translation in one row couple with a negative mutual. ngspice can't couple inductors that lie inside two subcircuit instances from within the cell's subcircuit, so a quarter of each spiral's coil is written outside the model as LkNAME, in series at LA, and the model's lout takes the same inductance off its own coil. The crossing capacitance moves out across both parts (crossing=0 and CxNAME), so the spiral's impedance is unchanged, and K between the outside parts sets the mutual of the whole coils. tests/test_spiral_coupling.py checks in ngspice that the split spiral keeps the model's impedance within 1e-6 and that the open-circuit transimpedance of two coupled spirals 250 um apart gives their Neumann mutual within 1 % (-4.874 pH against -4.876 pH). The extraction refuses a set of mutuals that the outside parts can't hold, and `beisize optimise --parasitics` keeps the mutuals and the outside parts as extracted and refuses a trial whose coil is smaller than its outside part.

The two-lead case of the design review is the check of the inductances. Two TopMetal2 leads 100 um long and 10 um wide with a 3 um gap give 65.25 pH each and 38.07 pH mutual, so their loop is 54.35 pH against the hand figure of 54.1 pH. A self-only sum gives 130.5 pH.

What sign-off accepts
---------------------

signoff 1.6c was run on copies of the trap and the LNA with the extracted netlist changed. It accepted series resistors with nodes of their own, extra parameters on an inductor2 instance and capacitors between nets. It refused every inductor and coupling element with "Lf1 is no kit device, resistor or capacitor", also when it was wrapped in a subcircuit of the netlist's own, and an extra inductor2. The whole LNA with the feed inductors turned into resistors passed its comparison with Magic's capacitance.

The netlist that signoff judges therefore runs each feed's resistor straight to the far end of its inductor, and leaves the inductors and their couplings out. That is not the circuit that is drawn. On the layout of the sizes that the schematic search gave (design/search/stage2.toml), the sp bench at typical read 16.20 dB of S21 and -15.51 dB of S11 on the schematic, 12.06 dB and -12.65 dB on the judged netlist and 10.22 dB and -7.33 dB with the feeds' inductance (`beisize optimise`'s evaluate on the three netlists). The sizes are therefore searched over the inductive netlist, and once they carry the feeds' inductance, the judged netlist is detuned the other way. `beisize judge lna --parasitics build/lna/lna_extracted_inductive.spice` (`make check-feeds`, in CI) runs the sp, noise and node-x benches on the inductive netlist at every corner of both configurations and holds each binding row to its limits. It stands in for the rows that signoff can't judge, which stay in signoff/pending as 'tool:' rows.
