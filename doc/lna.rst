Current-reuse LNA
=================

The LNA stacks two sg13_lv_nmos stages on one current at 1.2 V, sized for 4.4 mA. M1 is the inductively degenerated input stage. Its drain current flows up through L2 into the source of M2, which Cbs holds at AC ground, and its signal goes through C2 and the image trap (L1 in parallel with C1) to the gate of M2. The path from y through C2, the trap and the input capacitance of M2 (Cin2) is sized to be series resonant at 5.9 GHz, so that the current of M1 is forced into Cin2 and builds the voltage at x. At 7.3 GHz the trap is parallel resonant and blocks that path. Ld and Cout load the drain of M2 and feed rfout. A mirror (Mb, Rref, Rb1) sets the current from inside the block, and Rb2 holds the gate of M2 at vdd, so the drain of M1 sits at vdd minus VGS2.

The sizes come in two steps. `beisize size lna` writes a first cut from the tables and closed forms, and the optimiser (doc/optimiser.rst) searches from it for sizes that meet every binding row at the three corners. There is no layout yet, so every figure below comes from the schematic netlist.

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

First cut
---------

`beisize size lna` writes design/lna_first_cut.toml from the typical device tables, the closed forms and the spiral inverse. It also runs small ngspice .ac runs of the stages, biased as in the LNA: one reads the drain admittance of M1 and M2, one the admittance into M2 with Cbs, Ld, Cout and the port, and three more the impedance into the gate of M1 with Ls and the sized inter-stage network, which correct Ls and Lg in turn. Every spiral is w = 10 um and s = 3 um with a 10 um margin. L and Q are the spiral model's at 5.9 GHz and 27 C, as `beisize spiral --turns N --width 10 --spacing 3 --inner-diameter D --q-at 5.9` prints them. C is the cap_cmim value at cap_typ that `beisize size lna` writes, and the gm and Cgg of M1 and M2 are the notes it writes at the top of the sizes file.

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
     - spiral n = 2, din = 307.61 um
     - 3.002 nH, Q 16.4
     - tunes the input to 5.9 GHz with Cin, Ls and the gate of the loaded M1
   * - M1
     - y, n1, s1
     - 200 um, 40 fingers of 5 um, L = 0.13 um
     - gm 44.8 mS, Cgg 247.6 fF
     - the planned width at 22 uA/um
   * - Ls
     - s1, vss
     - spiral n = 1, din = 255.32 um
     - 0.666 nH, Q 9.1
     - with the gate of the loaded M1 and the loss of Lg, gives the real part
   * - L2
     - y, s2
     - spiral n = 2, din = 145.27 um
     - 1.285 nH, Q 13.4
     - resonates node y (123.2 fF of M1 and its own plate) at 11.8 GHz
   * - Cbs
     - s2, vss
     - three cap_cmim of 50.35 x 50.35 um
     - 11.43 pF
     - holds the conductance limit of M2 to half the conductance of Rb2
   * - C2
     - y, t
     - cap_cmim 28.1 x 28.1 um
     - 1189 fF
     - five times Cin2 (237.9 fF)
   * - L1
     - t, x
     - spiral n = 2, din = 144.03 um
     - 1.273 nH, Q 13.4
     - puts the pole at 5.9 GHz with C2 in series with Cin2, from an ideal source
   * - C1
     - t, x
     - cap_cmim 15.75 x 15.75 um
     - 374.6 fF
     - puts the model's trap zero at 7.3 GHz, with the end plates of L1 left to ground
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
     - spiral n = 2, din = 216.42 um
     - 2.023 nH, Q 15.1
     - resonates d2 with the drain capacitance of M2, its own plate and the Cout branch
   * - Cout
     - d2, rfout
     - cap_cmim 18.9 x 18.9 um
     - 539 fF
     - with the port, presents 100 ohm at d2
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

Four choices of the first cut are not closed forms of the plan, and the optimiser can move each of them:

* L2 resonates node y at twice f_RF, so y stays low and inductive through the band. A cut with L2 tuned to y at 5.9 GHz had S11 above 0 dB from 0.8 to 3.1 GHz at every corner in `signoff sim`, where y is strongly inductive and the Miller current of Cgd1 can give the gate of M1 a negative resistance. That cut is not kept.
* Cout and the port present 100 ohm at d2, not a match to the output resistance of M2. A match would raise the gain of the second stage, and with it the Miller part of Cin2, which costs more gain at x than it gives.
* The first estimate of the input capacitance of M1 counts Cgd1 twice. The gate runs then replace it with the real gate impedance.
* Cbs is sized for a positive conductance at x on Rb2 alone at high frequency, which leaves little Q enhancement near 5.9 GHz.

Optimised sizes
---------------

design/lna_sizes.toml holds the best trial of `make optimise` (doc/optimiser.rst), and its header names the command, seed and trial count. `beisize netlist lna` renders xschem/lna.sch from it, and `make lna` netlists it to build/lna/lna.spice. The elements outside the search (Cin, Rb1, Mb) are the first cut's.

.. list-table::
   :header-rows: 1

   * - Element
     - Size
     - Value
   * - M1
     - 295 um, 59 fingers of 5 um
     -
   * - M2
     - 125 um, 25 fingers of 5 um
     -
   * - Lg
     - 2 turns, din 222.70 um
     - 2.090 nH
   * - Ls
     - 1 turn, din 353.79 um
     - 0.941 nH
   * - L2
     - 2 turns, din 278.92 um
     - 2.692 nH
   * - Cbs
     - 3 cap_cmim of 54.9 x 54.9 um
     - 13.59 pF
   * - C2
     - cap_cmim 29.65 x 29.65 um
     - 1323 fF
   * - L1
     - 2 turns, din 130.02 um
     - 1.132 nH
   * - C1
     - cap_cmim 16.55 x 16.55 um
     - 413.5 fF, trap zero at 7.37 GHz with L1
   * - Rb2
     - rppd w = 2 um, l = 1.57 um
     - 238.5 ohm
   * - Ld
     - 2 turns, din 151.39 um
     - 1.347 nH
   * - Cout
     - cap_cmim 18.05 x 18.05 um
     - 491.6 fF, 110 ohm at d2
   * - Rref
     - rppd w = 1 um, l = 18.43 um
     - 4.83 kohm, for 4.0 mA with a mirror ratio of 29.5

Against the first cut, the search took M1 wider and the current lower, Ls larger for the same input resistance, Rb2 down from 2 kohm to 238 ohm, and Ld below the drain's resonance. Rb2 now damps node x, which holds its net conductance positive and K above 1 at fast_cold at the cost of some gain.

Bias
----

benches/op.sp prints the operating point. The figures come from `signoff sim signoff/lna.toml op --schematic --samples 0` on the optimised sizes.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - fast_cold
   * - VDS1 (V)
     - 0.5201
     - 0.5090
     - 0.5284
   * - VGS2 (V)
     - 0.6663
     - 0.6765
     - 0.6600
   * - VDS minus VDSAT of M1 (mV)
     - 355.4
     - 340.6
     - 371.1
   * - VDS minus VDSAT of M2 (mV)
     - 459.8
     - 470.4
     - 454.4
   * - mirror current (uA)
     - 136.5
     - 120.5
     - 154.7
   * - supply current (mA)
     - 3.841
     - 3.317
     - 4.441

The stack runs at 3.70 mA at typical, below the 4.0 mA that the mirror is sized for, because M1 sits at 0.52 V of VDS where the mirror diode sits at its VGS. The two headroom rows of signoff/lna.toml (at least 50 mV for M1 and for M2) are own rows. The bench reads VDSAT from the devices, so signoff can judge them on the schematic only.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Prints
   * - benches/sp.sp with benches/sp_post.py
     - s21_db, s11_db, s22_db, rejection_db, idd_ma, k_min, mu_min, notch_ghz
   * - benches/noise.sp with benches/noise_post.py
     - nf_db, nf_gain_db
   * - benches/op.sp
     - m1_headroom_mv, m2_headroom_mv, vds1_v, vgs2_v, mirror_ua, idd_ma
   * - benches/nodex.sp with benches/nodex_post.py
     - g_min_ms, g_min_ghz

The noise figure is found at 5.9 GHz with a one-point ngspice noise analysis. rfin is driven from a 50 ohm source and rfout loaded with 50 ohm, both noiseless. The post script adds the source's own noise at 290 K to the input-referred noise density, F = 1 + S_in / (4 k 290 K 50 ohm), so the reference stays at 290 K when the circuit runs at 85 C or -40 C, and the load's noise stays out of the figure. It also prints nf_gain_db, the transducer gain of the same circuit, which equals S21.

The nodex bench drives a 1 A test current into the gate of M2 (node x) with rfin and rfout terminated in 50 ohm, so v(xdut.x) is the driving-point impedance of that node. Its post script takes the real part of 1/v(xdut.x) from 0.1 to 20 GHz and prints the least value and its frequency. A negative conductance at x can make the loop through M2, Cbs and the trap oscillate while K and mu at the ports still look stable. The least net conductance must be at least 0.1 mS at every corner. signoff judges own rows on the extracted netlist too, which the LNA does not have yet, so this limit is held by tests/test_lna_design.py in CI on the committed sizes and by the optimiser as its constraint, and the bench is not listed in signoff/lna.toml. On the first cut the check fails with -2.18 mS at 1.42 GHz at typical and -3.02 mS at fast_cold, because below about 2 GHz L2 ties s2 to y, and C2 with the trap then adds to the gate-source capacitance of M2 against Cbs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least net conductance into x (mS)
     - At (GHz)
   * - typical
     - 1.737
     - 1.08
   * - slow_hot
     - 1.896
     - 0.88
   * - fast_cold
     - 1.440
     - 1.31

These figures come from `python3 -m pytest -q -s tests/test_lna_design.py` on the committed sizes.

Results
-------

The figures come from `signoff run signoff/lna.toml` on the committed sizes, with the 30 mismatch samples of sp at typical. Every binding row that has a bench is met on the schematic at the three corners. ring_mv has no start-up bench yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_hot
     - fast_cold
   * - s21_db
     - at least 12 dB
     - 14.77
     - 12.57
     - 16.74
   * - nf_db
     - at most 4 dB
     - 2.69
     - 3.65
     - 1.87
   * - s11_db
     - at most -10 dB
     - -15.62
     - -10.50
     - -10.71
   * - rejection_db
     - at least 15 dB
     - 20.83
     - 16.04
     - 15.61
   * - idd_ma
     - at most 6 mA
     - 3.841
     - 3.317
     - 4.441
   * - k_min
     - at least 1
     - 1.371
     - 1.464
     - 1.066
   * - mu_min
     - at least 1
     - 1.0000156
     - 1.0000225
     - 1.0000097
   * - rejection_mc_db
     - at least 15 dB in 30 samples
     - 20.71 least
     -
     -
   * - s22_db (stretch)
     - at most -10 dB
     - -9.43
     - -8.89
     - -9.01
   * - notch_mc_spread (stretch)
     - at most 0.01
     - 0.00031
     -
     -
   * - paper_s21_db, paper_nf_db, paper_rejection_db (stretch)
     - 15.2 dB, 3.2 dB, 27 dB
     - missed at the worst corner (12.57, 3.65, 15.61)
     -
     -
   * - paper_power_ma (stretch)
     - at most 5.08 mA
     - 3.841
     - 3.317
     - 4.441

mu_min falls at 0.1 GHz at every corner. There the output DC block Cout makes |S22| nearly 1, and mu tends to 1/|S22|, so it stands a few parts in 1e6 above 1 on any design. sp_post.py prints ten digits for this reason. The margins of s11_db, rejection_db and k_min are small at the worst corner, because the search trades them against each other and against S21 at slow_hot.

C1 at the slow cap corners
--------------------------

The crossing corner ss_bcs (ss, 85 C, bcs passives) differs from slow_hot (ss, 85 C, wcs passives) in its passives only, and those pull the trap's notch apart. On the committed sizes the notch lies at 7.06 GHz at slow_hot and at 7.79 GHz at ss_bcs, on either side of the 7.3 GHz image, and ss_bcs gets 13.98 dB of rejection, below the 15 dB limit. C1 sets where the notch falls between the two corners, so a sweep of C1 alone shows how much rejection the notch position can give at both.

You sweep one element of a sizes file with `beisize sweep`. It scales the element by each factor, keeps every other size, and runs the sp, noise and nodex benches on the xschem netlist of each point at the corners named, one point after another in its own run folder under --work. A MIM is scaled in capacitance with its unit count kept, an nmos in whole fingers (halves rounded up), and an rppd in resistance at its own width. A spiral is refused. The table gives the factor asked and the factor drawn, because the MIM grid, the finger count and the rppd grid round the element. A factor that gives an element already drawn at an earlier factor, or one that can't be drawn (under one finger, or an rppd under the kit's least length), is skipped and printed with its reason. A point whose run fails is printed with its error, and the command then exits non-zero. The corners are those of the main and the crossings configurations, by name, and the whole table is also written as sweep.csv in the work folder.

The figures below come from this run on the sizes of commit 7a462f4:

.. code-block:: sh

   beisize sweep lna C1 --sizes design/lna_sizes.toml --from 0.9 --to 1.1 --steps 11 --corners slow_hot,ss_bcs --work build/sweep/c1

C1 is the capacitance drawn at cap_typ, within 0.3 % of the factor asked. The sum is taken before rounding.

.. list-table::
   :header-rows: 1

   * - Factor
     - C1 (fF)
     - rejection_db slow_hot
     - rejection_db ss_bcs
     - Sum (dB)
     - notch_ghz slow_hot
     - notch_ghz ss_bcs
     - s21_db slow_hot
     - s21_db ss_bcs
   * - 0.90
     - 372.2
     - 19.01
     - 8.97
     - 27.98
     - 7.433
     - 8.199
     - 13.20
     - 14.05
   * - 0.92
     - 379.4
     - 19.31
     - 9.72
     - 29.03
     - 7.364
     - 8.123
     - 13.14
     - 14.05
   * - 0.94
     - 389.0
     - 18.94
     - 10.81
     - 29.74
     - 7.274
     - 8.023
     - 13.02
     - 14.05
   * - 0.96
     - 396.3
     - 18.23
     - 11.69
     - 29.92
     - 7.208
     - 7.950
     - 12.91
     - 14.04
   * - 0.98
     - 406.1
     - 17.01
     - 12.96
     - 29.97
     - 7.122
     - 7.855
     - 12.73
     - 14.03
   * - 1.00
     - 413.5
     - 16.04
     - 13.98
     - 30.01
     - 7.058
     - 7.785
     - 12.57
     - 14.01
   * - 1.02
     - 421.0
     - 15.06
     - 15.03
     - 30.10
     - 6.996
     - 7.717
     - 12.38
     - 13.99
   * - 1.04
     - 431.1
     - 13.80
     - 16.47
     - 30.27
     - 6.915
     - 7.627
     - 12.07
     - 13.95
   * - 1.06
     - 438.8
     - 12.87
     - 17.50
     - 30.37
     - 6.855
     - 7.561
     - 11.79
     - 13.92
   * - 1.08
     - 446.5
     - 11.97
     - 18.39
     - 30.36
     - 6.797
     - 7.497
     - 11.47
     - 13.87
   * - 1.10
     - 454.3
     - 11.07
     - 19.02
     - 30.09
     - 6.739
     - 7.433
     - 11.10
     - 13.82

Only a C1 of 421.0 fF (factor 1.02) gives 15 dB at both corners, 15.06 dB at slow_hot and 15.03 dB at ss_bcs, and there S11 at slow_hot rises to -9.57 dB, above its -10 dB limit. From a factor of 0.96 to 1.1 the sum of the two rejections stays between 29.9 and 30.4 dB, so moving the notch trades one corner against the other nearly dB for dB. 16 dB at slow_hot (the limit plus the 1 dB that the search keeps in reserve) together with 15 dB at ss_bcs needs 31 dB, which no C1 gives, so the notch position alone can't reach it.

Results of the first cut
------------------------

benches/sp.sp runs one S-parameter sweep from 0.1 to 20 GHz in 10 MHz steps with 50 ohm ports and writes it to its run folder. benches/sp_post.py prints the figures under the names of the locked limits. The figures below come from `signoff sim signoff/lna.toml sp --schematic --samples 0`, and the Monte Carlo rows from `signoff run signoff/lna.toml`. Both ran on the first cut.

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
     - 19.25
     - 16.33
     - 21.48
     - met
   * - s11_db
     - at most -10 dB
     - -11.40
     - -8.17
     - -14.46
     - missed
   * - rejection_db
     - at least 15 dB
     - 25.13
     - 17.76
     - 21.35
     - met
   * - idd_ma
     - at most 6 mA
     - 4.219
     - 3.649
     - 4.879
     - met
   * - k_min
     - at least 1
     - -0.068
     - 0.016
     - -0.166
     - missed
   * - mu_min
     - at least 1
     - 0.235
     - 0.349
     - 0.110
     - missed
   * - rejection_mc_db
     - at least 15 dB in 30 samples
     - 25.00 least
     -
     -
     - met
   * - nf_db
     - at most 4 dB
     - 1.83
     - 2.60
     - 1.22
     - met, from a later `signoff sim` of the noise bench on the first cut
   * - ring_mv
     - binding
     - not measured
     -
     -
     - no bench yet
   * - s22_db (stretch)
     - at most -10 dB
     - -0.37
     - -2.29
     - 0.98
     - missed
   * - rejection_stretch_db (stretch)
     - at least 25 dB
     - 25.13
     - 17.76
     - 21.35
     - missed
   * - notch_ghz
     - no limit
     - 7.315
     - 6.977
     - 7.721
     -
   * - notch_mc_spread (stretch)
     - at most 0.01
     - 0.00033
     -
     -
     - met
   * - paper_s21_db (stretch)
     - at least 15.2 dB
     - 19.25
     - 16.33
     - 21.48
     - met
   * - paper_rejection_db (stretch)
     - at least 27 dB
     - 25.13
     - 17.76
     - 21.35
     - missed
   * - paper_power_ma (stretch)
     - at most 5.08 mA
     - 4.219
     - 3.649
     - 4.879
     - met

The first cut is not stable. In the sweeps of that `signoff sim` run, K is below 1 from about 3.6 to 3.8 GHz up to 5.8 to 6.4 GHz at every corner, with its least value near 4.8 GHz, and S22 is above 0 dB from 4.4 to 5.6 GHz at typical (4.3 to 6.0 GHz at fast_cold). S11 stays below 0 dB at every frequency. S21 peaks at 25.5 dB near 5.0 GHz at typical, below the band, because node y is inductive (14.7 + 56.2j ohm at 5.9 GHz, from `beisize trap --from-y`) and pulls the resonance of the loop through C2, the trap and Cin2 down. Near that resonance Cgd2 feeds the tuned drain of M2 back into its resonant gate network, which is the likely cause of the negative output resistance. The rows that are missed stand in signoff/pending with these figures, for the optimiser to meet.

Trap driven from node y
-----------------------

Design-review finding 9 asks for the rejection of the trap alone, driven from the real impedance at node y, beside the whole LNA's rejection at both cap corners. `beisize trap --from-y design/lna_first_cut.toml` works it out from the closed form at each corner of the specification. M1 drives y as a current, so the figure is |Vx / I| into y, with ro of M1 and Cdd1 from a stage run, the L2 branch (the spiral model in series with Cbs), C2, and L1 and C1 at the corner's temperature and cap corner. Cin2 and the conductance at x come from a stage run of the loaded M2 at the same corner. The ideal-source figure drives t from a voltage source. The rejection_db column comes from the `signoff sim` run of the Results section. The cap corners come with their MOS corners here (cap wcs at slow_hot, cap bcs at fast_cold), because the crossings with opposite passives are not run yet.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cap corner
     - Trap alone from y (dB)
     - Trap alone from an ideal source (dB)
     - rejection_db of the LNA (dB)
   * - typical
     - typ
     - 19.50
     - 28.23
     - 25.13
   * - slow_hot
     - wcs
     - 11.24
     - 19.35
     - 17.76
   * - fast_cold
     - bcs
     - 17.30
     - 26.62
     - 21.35

At cap wcs the trap alone falls short of the 15 dB limit, and the rest of the LNA, chiefly the selectivity of the input and output networks, adds the 6.5 dB that the LNA meets it with. The closed form holds the current at the sized 4.4 mA at every corner, and takes Cin2 at 5.9 GHz for 7.3 GHz too. tests/test_interstage.py compares the closed form with an ngspice run of the same network at the typical corner.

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
   * - tests/test_interstage.py
     - the trap alone from node y against an ngspice run of the same network
   * - tests/test_noise_bench.py
     - the noise bench on 3 dB and 6 dB resistive pads at -40, 27 and 85 C against F = 1 + (L - 1) T / 290 within 0.002 dB, a noiseless pad, and missing or garbled data files
   * - tests/test_nodex.py
     - the node-x conductance of an ideal trap and M2 against the closed forms within 0.1 %, a planted small Cbs that must fail the margin, cases just above and below it, the least-of pick in both orders, and bad data files
   * - tests/test_optimise.py
     - the margins just past each limit, the worst corner and row in every order, the score and best-trial picks, a failed ngspice run and bad bench files failing their trial, the same best trial from the same seed, and one real trial from the committed sizes
   * - tests/test_lna_design.py
     - the committed sizes' header, and their node-x conductance against the 0.1 mS margin at the three corners
   * - tests/test_sweep.py
     - the scaled MIM, nmos and rppd against hand calculations, the skipped points, each refusal with nothing run, failed points, and one real point against optimise.evaluate of the same sizes
