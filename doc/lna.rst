Current-reuse LNA, first cut
============================

The LNA stacks two sg13_lv_nmos stages on one 4.4 mA current at 1.2 V. M1 is the inductively degenerated input stage. Its drain current flows up through L2 into the source of M2, which Cbs holds at AC ground, and its signal goes through C2 and the image trap (L1 in parallel with C1) to the gate of M2. Near 5.9 GHz the path from y through C2, the trap and the input capacitance of M2 (Cin2) is series resonant, so the current of M1 is forced into Cin2 and builds the voltage at x. At 7.3 GHz the trap is parallel resonant and blocks that path. Ld and Cout load the drain of M2 and feed rfout. A mirror (Mb, Rref, Rb1) sets the current from inside the block, and Rb2 holds the gate of M2 at vdd, so the drain of M1 sits at vdd minus VGS2.

This page describes the first cut on the schematic. There is no layout yet, so every figure below comes from the schematic netlist.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - rfin
     - RF input, 50 ohm, DC blocked by Cin
   * - rfout
     - RF output, 50 ohm, DC blocked by Cout
   * - vdd
     - 1.2 V supply, the only bias that a testbench gives
   * - vss
     - ground and substrate

Sizes
-----

`beisize size lna` writes design/lna_sizes.toml from the typical device tables, the closed forms and the spiral inverse. It runs two small ngspice .ac runs of the stages, biased as in the LNA, to read the drain capacitance of M1 and M2 and the admittance into the loaded M2. `beisize netlist lna` renders xschem/lna.sch from the same file, and `make lna` netlists it to build/lna/lna.spice. Every spiral is w = 10 um and s = 3 um with a 10 um margin. L and Q are the spiral model's at 5.9 GHz and 27 C, and C is the cap_cmim value at cap_typ.

.. list-table::
   :header-rows: 1

   * - Element
     - Between
     - Size
     - Value
     - How it is chosen
   * - Cin
     - rfin, g1
     - cap_cmim 33.25 x 33.25 um
     - 1664 fF
     - five times the input capacitance of M1
   * - Lg
     - g1, n1
     - spiral n = 2, din = 246.31 um
     - 2.341 nH, Q 15.6
     - tunes the input to 5.9 GHz with Cin, Ls and the input capacitance of M1
   * - M1
     - y, n1, s1
     - 200 um, 40 fingers of 5 um, L = 0.13 um
     - gm 44.8 mS, Cgg 247.6 fF
     - the planned width at 22 uA/um
   * - Ls
     - s1, vss
     - spiral n = 1, din = 129.53 um
     - 0.318 nH, Q 8.2
     - gm1 Ls over the input capacitance, plus the spiral loss, gives the real part
   * - L2
     - y, s2
     - spiral n = 3, din = 287.63 um
     - 5.908 nH, Q 21.8
     - resonates the drain capacitance of M1 (123.2 fF) at 5.9 GHz
   * - Cbs
     - s2, vss
     - three cap_cmim of 50.35 x 50.35 um
     - 11.43 pF
     - holds the conductance limit of M2 to half the conductance of Rb2
   * - C2
     - y, t
     - cap_cmim 26.4 x 26.4 um
     - 1050 fF
     - five times Cin2
   * - L1
     - t, x
     - spiral n = 2, din = 160.62 um
     - 1.441 nH, Q 13.8
     - puts the pole at 5.9 GHz with C2 in series with Cin2
   * - C1
     - t, x
     - cap_cmim 14.55 x 14.55 um
     - 319.9 fF
     - puts the model's trap notch at 7.3 GHz
   * - M2
     - d2, x, s2
     - 100 um, 20 fingers of 5 um, L = 0.13 um
     - gm 34.0 mS, Cgg 127.2 fF
     - the low end of the planned 100 to 200 um
   * - Rb2
     - vdd, x
     - rppd w = 0.5 um, l = 3.62 um
     - 2.00 kohm
     - gate feed of M2 and a positive conductance at x
   * - Ld
     - vdd, d2
     - spiral n = 2, din = 238.83 um
     - 2.261 nH, Q 15.5
     - resonates d2 with the drain capacitance of M2 and the Cout branch
   * - Cout
     - d2, rfout
     - cap_cmim 23.8 x 23.8 um
     - 853 fF
     - with the port, presents 70 ohm at d2
   * - Mb
     - nb, nb, vss
     - 10 um, 2 fingers of 5 um
     - 1/20 of M1
     - mirror diode
   * - Rref
     - vdd, nb
     - rppd w = 1 um, l = 10.55 um
     - 2.80 kohm
     - 0.615 V across it at 220 uA
   * - Rb1
     - nb, n1
     - rppd w = 0.5 um, l = 19.19 um
     - 10.0 kohm
     - feeds the mirror voltage to the gate of M1

The input match counts the planned rfin pad, 60 um of TopMetal2 over a Metal1 shield tied to vss. Its plate capacitance from the kit's ITF is 13.43 fF, so the chain from Cin must show 49.97 + 1.24j ohm. The schematic has no pad, so its S11 sees that small offset.

Three choices of the first cut are not closed forms of the plan and can be moved by the optimiser:

* Cout and the port present 70 ohm at d2, not a match to the output resistance of M2. A match would raise the gain of the second stage, and with it the Miller part of Cin2, which costs more gain at x than it gives.
* The input capacitance of M1 counts Cgd1 twice, because the series resonance from y holds the swing at y to about that at the gate.
* Cbs is sized for a positive conductance at x on Rb2 alone, which leaves little Q enhancement.

Bias
----

benches/op.sp prints the operating point. The figures come from `signoff sim signoff/lna.toml op --schematic`.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - fast_cold
   * - VDS1 (V)
     - 0.4835
     - 0.4714
     - 0.4930
   * - VGS2 (V)
     - 0.6989
     - 0.7099
     - 0.6921
   * - VDS minus VDSAT of M1 (mV)
     - 298.3
     - 284.0
     - 312.5
   * - VDS minus VDSAT of M2 (mV)
     - 469.7
     - 482.2
     - 462.1
   * - mirror current (uA)
     - 221.0
     - 194.9
     - 250.5
   * - supply current (mA)
     - 4.279
     - 3.701
     - 4.942

The stack runs at 4.06 mA at typical, not the 4.4 mA of the plan, because M1 sits at 0.48 V of VDS where the mirror diode sits at its VGS of 0.58 V. The two headroom rows of signoff/lna.toml (at least 50 mV for M1 and for M2) are own rows. The bench reads VDSAT from the devices, so signoff can judge them on the schematic only.

Results
-------

benches/sp.sp runs one S-parameter sweep from 0.1 to 20 GHz in 10 MHz steps with 50 ohm ports and writes it to its run folder. benches/sp_post.py prints the figures under the names of the locked limits. The figures below come from `signoff sim signoff/lna.toml sp --schematic --samples 0`, and the Monte Carlo rows from `signoff run signoff/lna.toml`. Both ran on this first cut.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_hot
     - fast_cold
     - Status
   * - s21_db
     - at least 12 dB
     - 22.18
     - 20.38
     - 23.38
     - met
   * - s11_db
     - at most -10 dB
     - -7.16
     - -5.12
     - -11.12
     - missed
   * - rejection_db
     - at least 15 dB
     - 26.56
     - 23.59
     - 19.03
     - met
   * - idd_ma
     - at most 6 mA
     - 4.279
     - 3.701
     - 4.942
     - met
   * - k_min
     - at least 1
     - -13.56
     - -22.04
     - -8.30
     - missed
   * - mu_min
     - at least 1
     - -1.081
     - -1.113
     - -1.054
     - missed
   * - rejection_mc_db
     - at least 15 dB in 30 samples
     - 26.35 least
     -
     -
     - met
   * - nf_db, ring_mv
     - binding
     - not measured
     -
     -
     - no bench yet
   * - s22_db (stretch)
     - at most -10 dB
     - -0.20
     - -1.44
     - 0.92
     - missed
   * - rejection_stretch_db (stretch)
     - at least 25 dB
     - 26.56
     - 23.59
     - 19.03
     - missed
   * - notch_ghz
     - no limit
     - 7.458
     - 7.115
     - 7.872
     -
   * - notch_mc_spread (stretch)
     - at most 0.01
     - 0.00035
     -
     -
     - met
   * - paper_s21_db (stretch)
     - at least 15.2 dB
     - 22.18
     - 20.38
     - 23.38
     - met
   * - paper_rejection_db (stretch)
     - at least 27 dB
     - 26.56
     - 23.59
     - 19.03
     - missed
   * - paper_power_ma (stretch)
     - at most 5.08 mA
     - 4.279
     - 3.701
     - 4.942
     - met

The first cut is not stable. In the sweeps of that `signoff sim` run, K is below 1 from about 0.8 GHz to 6.3 to 6.9 GHz at every corner, with its least value near 1.4 GHz. S11 is above 0 dB from 0.8 to 3.1 GHz at every corner, and S22 is above 0 dB from 5.94 to 6.44 GHz at fast_cold. Below 5.9 GHz node y is inductive through L2, so the Miller current of Cgd1 can give the gate of M1 a negative resistance, which is the likely cause of the low band. Near 5.9 GHz Cgd2 feeds the tuned drain of M2 back into its resonant gate network, which is the likely cause of S22. The rows that are missed stand in signoff/pending with these figures, for the optimiser to meet.

Trap driven from node y
-----------------------

TRAP_FROM_Y

Tests
-----

.. list-table::
   :header-rows: 1

   * - Test
     - Checks
   * - tests/test_sp_bench.py
     - the sp bench on passive two-ports in tests/cases (a 6 dB pad, a mismatched load, a gain block and an LC notch at 7.3 GHz) against closed forms, and the worst-of-band picks in both orders
   * - tests/test_op_bench.py
     - the op bench's margins, VDS1, VGS2 and currents against a second reading of the same operating point
   * - tests/test_lna_schematic.py
     - the committed schematic against the render, and its netlist against the sizes and the allowed devices
   * - tests/test_lna_sizing.py
     - the first cut on a small table, its failures, and its figures against second calculations
