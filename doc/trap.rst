Image trap cell
===============

The trap is L1, an own two-turn symmetric octagonal spiral on TopMetal2 with one TopMetal1 bridge, in parallel with C1, a cap_cmim, between the LNA's nodes t and x. It blocks the 7.3 GHz image between the first and the second stage. A substrate tie under the feeds gives the spiral's plate capacitance its node.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - t
     - trap input, LA of L1 and the top plate of C1
   * - x
     - trap output, LB of L1 and the bottom plate of C1
   * - vss
     - substrate tie

Sizes
-----

`beisize size trap` writes design/trap_sizes.toml. It takes L1 from the spiral model's inverse for 1.25 nH at w = 10 um and s = 3 um, then solves the side of a square C1 that puts the model's impedance peak at 7.3 GHz, counting the spiral's own crossing and plate capacitance. `beisize netlist trap` renders xschem/trap.sch from the same file.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Model value
   * - L1
     - n = 2, w = 10 um, s = 3 um, din = 141.77 um, dout = 187.77 um
     - 1.25 nH, Q of 13.3 at 5.9 GHz and 27 C
   * - C1
     - 15.7 x 15.7 um
     - 372.2 fF at cap_typ

The L1 values are printed by `beisize spiral --inductance 1.25 --width 10 --spacing 3`, and the C1 value by `beisize size trap`.

Bench
-----

benches/trap.sp drives a floating 1 A AC current from x into t, sweeps 5 to 10 GHz in 1 MHz steps and prints the frequency of the largest impedance (notch_ghz) and that impedance (rp_ohm). A parabola through the peak and its two neighbours refines both. The bench stops with an error where the peak lies at either end of the sweep.

Results
-------

The figures below come from `signoff run signoff/trap.toml` on the extracted netlist of this layout.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Corner
   * - notch_ghz
     - 7.12 to 7.48 GHz at typical
     - 7.276 GHz
     - typical
   * - notch_corner_ghz
     - 6.8 to 7.8 GHz
     - 6.927 to 7.691 GHz
     - slow_hot to fast_cold
   * - rp_ohm
     - at least 300 ohm
     - 723 ohm least, 1075 ohm most
     - slow_hot least
   * - DRC on the kit's deck
     - no violation
     - none (density rules run only on a finished tile)
     -
   * - LVS on the kit's deck
     - devices and ports match the schematic
     - 2 devices and 3 ports match
     -
   * - wiring in the own extraction
     - at least half of Magic's
     - 43.09 fF
     -
   * - area
     -
     - 49501 um2
     -

The same run catches both planted faults: C1 20 % low in area moves the notch to 8.114 GHz and fails notch_ghz, and a generator that draws one turn fewer than sized fails the spiral trace check in `beisize extract`.

The run ends in SIGNOFF PASS. L1 is drawn in the kit's symmetric topology, so the deck reads its true geometry and signoff's LVS item matches the schematic (see the spiral extraction page, doc/spirals.rst).
