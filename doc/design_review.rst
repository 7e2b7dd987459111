Design review
=============

The design review of the LNA plan worked cases through it before any design work, in ordinary operation, at limits and mode changes, and against the budgets. This table keeps each finding with its fix and the test or run that covers it. Where that test belongs to a part that is not built yet, the part's row in signoff/pending stays open until it lands.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Cgg from the model's operating point reads 3.5 to 4.5 times low, so the first cut resonated at 4.4 GHz and gave S21 of 3.5 dB
     - high
     - Tables take Cgg from the gate current of an .ac run and check fT against \|h21\|
     - tests/test_tables.py: Cgg and gm of each device against a separate .ac run, ID against an .op run, fT against the unity \|h21\| of an .ac sweep, and the operating-point Cgg shown to lack the overlaps. tests/test_first_cut.py: Cgg2, Cgd2 and Cin2 of the fingered M2 at its bias against .ac runs
   * - 2
     - A replica stack for the gate of M2 needs 1.21 to 1.38 V, and a resistor feed starves the current at ss and -40 C
     - high
     - Gate of M2 fed from vdd through Rb2, current set by a mirror on M1, VSB as a table axis
     - benches/op.sp on the LNA schematic at the three corners in `signoff run signoff/lna.toml`, with the own rows m1_headroom_mv and m2_headroom_mv (at least 50 mV), and tests/test_op_bench.py against a second reading of the operating point. The same rows at the seven crossings in `signoff run signoff/lna_crossings.toml`
   * - 3
     - Q enhancement with Cbs of 1 to 10 pF gives 2 to 7 times the L1 loss, and a kicked first cut oscillated
     - medium
     - Cbs is a sized MIM and the optimiser keeps the conductance at x positive with margin
     - tests/test_trap.py: Z_in of M2 with Cbs and its conductance against an ngspice .ac run at 1, 5.9 and 20 GHz, and the conductance against its high-frequency limit. The first cut sizes Cbs from that limit (doc/lna.rst). The node-x check (beisize/checks/nodex.py, benches/nodex.sp) holds the net conductance into x at 0.1 mS or more from 0.1 to 20 GHz, as the optimiser's constraint and in tests/test_lna_design.py at every corner of both configurations. tests/test_nodex.py compares it with the closed forms and fails a planted small Cbs. It failed the first cut (-3.02 mS at fast_cold), and the committed sizes hold at least 0.848 mS over the inductive extraction (ff_wcs, `make check-feeds`)
   * - 4
     - Magic does not extract IHP inductors and merges the nets on either side of each spiral; the kit's KLayout deck drops the metal inside the marker from connectivity
     - high
     - LVS of a cell with spirals on the kit's KLayout deck, and the simulated netlist is the own extraction, held to the schematic and to half of Magic's capacitance
     - The trap cell and the whole LNA through `signoff run signoff/trap.toml` and `signoff run signoff/lna.toml` in CI, both on the kit's KLayout deck and their own extraction, and the record of what the deck and Magic extract in the spiral page (doc/spirals.rst). The LNA's extraction is described on the extraction page (doc/extraction.rst), and tests/test_lna_extraction.py holds it to the schematic's devices and sizes
   * - 5
     - The deck counts turns as separate TopMetal2 pieces, so a one-strip 3-turn L1 reads nr_r = 1, and a model fed from the deck gives 0.52 nH for 3.13 nH
     - high
     - Every spiral is drawn in the kit's symmetric topology, a TopMetal2 piece a turn, so the deck reads its turns truly. The generator records each spiral's geometry, and the own extraction takes the geometry traced from the drawn metal
     - tests/test_extract.py: test_deck_reads_the_drawn_geometry (n = 1 to 3) and test_one_turn_fewer_fails_lvs. tests/test_spiral_trace.py: test_one_turn_fewer_than_the_record_fails. The planted fault spiral_one_turn_short in signoff/trap.toml must fail beisize extract
   * - 6
     - At a fixed current gm2/Cgs2 falls as W2 grows, so a half-width M2 gives more negative conductance and an oversized M2 may never reach K below 1
     - high
     - A sweep of W2 from 0.5 to 4 times at the three corners decides the row each fault fails, and a fault that fails none is a listed miss
     - The W2 sweep (`make sweep-w2`, recorded on the M2 sweep page) at the three corners over the inductive extraction, and the faults m2_half_width (s21_db) and m2_half_width_noise (nf_db), both held by `beisize judge`, and m2_oversized (k_min) in `signoff run signoff/lna.toml` in CI. The sweep shows that the conductance at x rises as W2 falls, and that K stays at 1.67 or more up to four times the committed width, least at 18 fingers, so m2_oversized fails no k_min item and is listed as lna:faults:m2_oversized (the faults page)
   * - 7
     - A short of Ls drawn inside the marker is invisible to the deck, and one drawn outside is refused by LVS before any bench runs
     - high
     - The layout short is a fault that must fail lvs, and a second fault shorts Ls in both views and must fail s11_db
     - The fault ls_short_layout, a TopMetal2 strip from the s1 lead of Ls to its vss lead drawn below the corridors by the layout generator, must fail lvs, and ls_short_both, s1 joined to vss in beisize/netlist.py, which the schematic and the layout generator both read, must fail s11_db on the extracted netlist, both in `signoff run signoff/lna.toml` (the faults page)
   * - 8
     - K and mu at the ports can't see the loop at node x, and a start-up bench with a slow ramp misses a slowly growing oscillation
     - high
     - Own node-x check from 0.1 to 20 GHz at every corner, and a start-up bench with a ramp of 10 ns or less and an input step after settling
     - The node-x check of finding 3 at all ten corners of both configurations, and K and mu of at least 1 on the optimised schematic in `signoff run signoff/lna.toml` and `signoff run signoff/lna_crossings.toml`. The start-up bench (benches/startup.sp) ramps vdd in 5 ns, steps the input by 10 mV at 60 ns once the supply current is within 1 % of its operating point, and gives ring_mv over 90 to 100 ns at every corner of both configurations. tests/test_startup_bench.py: a van der Pol tank must ring above 1 mV and the same tank damped below it, a damped sinusoid is read within 1 % of its formula, a bias that settles just inside and just outside 1 % passes and fails, and short, coarse, garbled and incomplete runs fail
   * - 9
     - Driven from M1 instead of a voltage source, the trap gives 10.6 to 13.8 dB of rejection, and 10 % more C1 moves the pole from 5.87 to 5.68 GHz
     - high
     - Budgets use the real impedance at y and the selectivity of both matches, the inter-stage loaded Q is kept near 5, and the crossings with opposite passives are run
     - tests/test_trap.py: the ratio driven from 50 and 360 ohm and from a complex source, and the rejection from 360 ohm, against ngspice .ac runs. `beisize trap --published` prints the first cut's rejection from ro of M1, and `beisize trap --from-y` the LNA's trap alone from the real impedance at y at both cap corners, beside the sp bench's rejection_db (doc/lna.rst, tests/test_interstage.py). The crossings tt_wcs, tt_bcs, ss_bcs and ff_wcs run in `signoff run signoff/lna_crossings.toml` in CI, and the C1 sweep at slow_hot and ss_bcs is recorded in doc/lna.rst
   * - 10
     - cap_cmim mismatch moves a 100 um2 C1 by 0.1 % and the spiral has no statistical term, so the Monte Carlo rows pass by construction
     - medium
     - The Monte Carlo notch spread is compared with the hand figure, and the documents state that it covers mismatch only
     - tests/test_montecarlo.py: the notch sigma/mean of the 30 mismatch samples at typical within a factor of 2 of half of C1's mismatch sigma, read from the kit's cap_cmim model (3.01e-4 against 3.08e-4), and the reader on garbled and missing model files. doc/lna.rst (Monte Carlo and its hand figure) states that the run covers mismatch only
   * - 11
     - The spiral model left out the skin effect, the temperature coefficient, the winding capacitance and the feed leads, each of which moves Q or the notch by several per cent
     - high
     - The model adds the skin factor, an assumed tc1 of 0.004 /K, the bridge crossing capacitance and the leads inside the cell
     - tests/test_spiral.py: one geometry against a hand calculation and the SPICE subcircuit against the Python model at 5.9 GHz

Second review
-------------

A second reading of the plan and the specification raised the cases below. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A spiral drawn with too few turns, with two turns bridged, or left open by a missing via passes LVS and the 1 % check, because the deck reads any one-strip spiral as one turn and the extraction took the recorded geometry
     - high
     - The own extraction traces each spiral from LA to LB through TopMetal2, TopVia2 and TopMetal1 on the drawn metal, fails on opens, bridges and metal across the marker edge, and takes L from the traced turns
     - On the symmetric spiral, tests/test_extract.py shows the case: the kit's deck matches a three-turn spiral with a TopMetal1 strip and via arrays shorting two turns and one landing's TopVia2 array deleted. tests/test_spiral_trace.py: the one-turn-fewer, TopMetal1 bridge, open-via and marker-edge cases must fail the trace check
   * - R2
     - The spiral resistance fixed at its 5.9 GHz value gives 1.7 to 2.3 times the real resistance at 0.1 to 1 GHz, which is false damping for the low-frequency stability rows
     - high
     - The model's resistance is an R-L ladder fitted to the skin-effect formula from 0.1 to 20 GHz, usable in .ac and transient runs
     - tests/test_spiral.py: the ladder against the formula at 0.1, 1, 5.9 and 20 GHz. The ladder's inductance runs 31 % high at 0.1 GHz and 6.1 % at 1 GHz, which stays a listed miss (beisize:miss:spiral_ladder_inductance)

Later review: symmetric spirals
-------------------------------

The later review of the move from the one-strip spiral with an underpass to the symmetric octagon found three faults. The table keeps each with the tests that now cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The deck matches w, s and d within 5 %, so an L1 drawn with din 4.8 % low matches LVS while its notch leaves the 7.12 to 7.48 GHz window
     - high
     - The trace check measures the drawn turns, width, spacing and inner diameter to the sizes within 0.01 um, the extracted netlist takes its geometry from the traced metal, and each spiral's L stays within 1 % of its sized L
     - tests/test_extract.py: test_deck_matches_l1_with_din_drawn_low runs the kit's deck on L1 drawn 4.8 % low and it matches. tests/test_spiral_trace.py: test_inner_diameter_drawn_low_fails fails the same drawing on the 0.01 um and the 1 % checks
   * - S2
     - The deck misses TopMetal2 shorts inside the marker that keep the piece count, the least width and gap and the box, among them a patch across the opening of the one-turn Ls
     - medium
     - The trace check tests each TopMetal2 piece for holes and strip width and follows the path from LA to LB
     - tests/test_spiral_trace.py: test_topmetal2_patch_between_left_halves_fails (L1, still two pieces) and test_one_turn_ring_closed_across_its_opening_fails (LA shorted to LB, the lead gap kept) must fail
   * - S3
     - The one-strip trace check refuses every correct symmetric spiral, so the planted fault spiral_one_turn_short would pass whether or not the generator is broken
     - medium
     - The trace check is rewritten for n TopMetal2 pieces and n - 1 bridges, and a good layout must pass before any fault counts
     - tests/test_spiral_trace.py: test_good_spiral_passes_and_measures_its_sizes for n = 1 to 4 and test_planted_fault_fails_only_its_broken_layout. The fault spiral_one_turn_short in `signoff run signoff/trap.toml` fails beisize extract with "spiral trace check failed"

Later review: crossings, the search over them, and the layout
-------------------------------------------------------------

The later review of the crossings, the search over them with a reserve, and the planned layout found five faults, and each is built. signoff refuses an inductor in an extracted netlist, so the feed inductance of X3 reaches the search and `beisize judge` but not the netlist that signoff judges (the extraction page, beisize:miss:feed_inductance in signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - With the crossings inside signoff/lna.toml, a row that fails at a crossing keeps its pending row open over the three corners of the specification too, so S11 could fall at typical with CI still OPEN, and the faults aimed at rejection_db, s11_db and k_min would fail without their patch
     - high
     - The crossings have their own configuration, signoff/lna_crossings.toml, which includes the same locked limits and the same cell and benches (signoff/lna.cell.toml), adds the seven crossings and holds no faults. signoff/lna.toml keeps the three corners. A miss at a crossing is listed as lna_crossings:spec:ROW
     - `signoff run signoff/lna_crossings.toml` and `signoff run signoff/lna.toml` in .ci/run. tests/test_corners.py: each configuration's corners, their union in both orders, and bad configurations (no process, the unknown process nokit, an unknown cap corner, a corner given twice or differing between configurations, a missing or looping include)
   * - X2
     - The earlier sizes miss the reserve by 3.15 dB of S11 at ff_wcs, 2.03 dB of rejection at ss_bcs and 0.20 of K at ff_wcs, the notch position alone can't give 16 dB at slow_hot and 15 dB at ss_bcs, and mu pins a worst-margin score
     - high
     - The reserve holds at the three corners of the specification and the limits alone at the crossings, the score is the summed shortfall against limit plus reserve, mu is pass or fail only, and the least spiral area breaks ties. The C1 sweep is recorded before the search, and the output match is made a second notch (L3 and C3)
     - tests/test_optimise.py: each row just inside and just outside its reserve at a locked corner and at a crossing, the summed shortfall against a hand value, area ranking in both orders, two candidates that differ only in mu ranked equal, and the finalists' start-up check. tests/test_lna_design.py: the committed sizes hold the reserve at the three corners and the node-x margin at all nine. The C1 sweep in doc/lna.rst (C1 at the slow cap corners)
   * - X3
     - Feed-line inductance counted as self-inductance only: two 100 um TopMetal2 leads, 10 um wide with a 3 um gap, are 65.2 pH each and 38.2 pH mutual, so their loop is 54.1 pH, while a self-only sum gives 130.5 pH and moves the extracted notch from 7.199 to 6.978 GHz
     - medium
     - beisize/feedline.py gives the partial self-inductance of a rectangular bar and the partial mutual of parallel segments at the geometric mean distance of their sections (Grover). The LNA's own extraction adds both for every feed segment that the layout record lists, as series L and K between feeds, with C1 drawn at L1's leads
     - tests/test_feedline.py: test_two_leads_match_the_review_figures holds 65.25, 38.07 and 54.35 pH within 3 % and fails the self-only sum on the same test, test_hand_calculation, and test_collinear_segments_add_up_to_the_whole_line in both orders. tests/test_extract_parasitics.py holds the extraction's feeds to the two-lead case, and a self-only patch of the extraction fails it
   * - X4
     - design/lna_sizes.toml is rewritten by every search and signoff applies a fault with patch --forward, so a patch to its M2 or Ls lines is refused after the next search, and half of an odd finger count can't be drawn
     - medium
     - Every LNA size fault is a patch to beisize/sizes.py, the code that reads the sizes for both the schematic and the layout, applied before `make lna-rendered`, which renders, draws and extracts the LNA anew. The M2 patches name their finger count, and `make optimise` ends with the W2 sweep, whose record shows when a count must change
     - The six [[fault]] entries of signoff/lna.toml in `signoff run signoff/lna.toml` in CI (the faults page), and the W2 sweep record (`make sweep-w2`, the M2 sweep page)
   * - X5
     - The keep-out check refuses every connected spiral, because the feed from Ls to the source of M1 runs 20 um inside a 30 um keep-out, and exempting the spiral's own nets would let a vss strap run beside Ls
     - medium
     - `beisize check-shield` exempts only the spiral's own metal and the two lead corridors, strips of the lead's width from LA and LB to the keep-out edge, and fails all other metal in the keep-out, the spiral's own nets included
     - tests/test_shield.py: test_good_spiral_passes (feeds through both corridors), test_vss_strip_in_keep_out (a vss strip 25 and 29.99 um from the winding fails, 30.0 um passes) and test_own_net_outside_corridor_fails. The whole LNA passes it in CI (`make check-lna-layout`), with C1 and C3 just outside the keep-outs of L1 and L3, and fails it with one pad shield taken away (tests/test_lna_layout.py). The trap cell still fails the check (listed miss beisize:miss:trap_keepout)
   * - X6
     - The spirals' mutual inductance was left out of the extraction, and L1 beside Ld took S11 to -8.94 dB at ff_wcs
     - high
     - Signed spiral mutuals extracted, L1 and Ld 235 um apart, sizes searched again
     - tests/test_spiral_coupling.py and `make check-feeds` in CI
   * - X7
     - The figures take vdd as an ideal source, unstated, though vdd is the RF ground of Ld, Rb2 and Rref
     - medium
     - The LNA's ports table and the README require vdd decoupled at its pad
     - Documents only
   * - X8
     - No corner held ss at -40 C with worst-case passives, where the seed-6 sizes gave K 0.933 near 2.9 GHz
     - medium
     - ss_cold_wcs added to the crossings, sizes searched again over ten corners
     - `make check-feeds` and `signoff run signoff/lna_crossings.toml` in CI
