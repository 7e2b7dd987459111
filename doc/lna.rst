Current-reuse LNA
=================

The LNA stacks two sg13_lv_nmos stages on one current at 1.2 V. M1 is the inductively degenerated input stage. Its drain current flows up through L2 into the source of M2, which Cbs holds at AC ground, and its signal goes through C2 and the image trap (L1 in parallel with C1) to the gate of M2. The path from y through C2, the trap and the input capacitance of M2 (Cin2) is sized to be series resonant at 5.9 GHz, so that the current of M1 is forced into Cin2 and builds the voltage at x. At 7.3 GHz the trap is parallel resonant and blocks that path. Ld loads the drain of M2, and a second trap (L3 in parallel with C3) in series with Cout feeds rfout, so the output match blocks the image too. A mirror (Mb, Rref, Rb1) sets the current from inside the block, and Rb2 holds the gate of M2 at vdd, so the drain of M1 sits at vdd minus VGS2.

The sizes come in three steps. `beisize size lna` writes a first cut from the tables and closed forms. The optimiser (doc/optimiser.rst) searches from it on the schematic for sizes that meet every binding row at the three corners of the specification with a design reserve, and at crossings of its ranges, and keeps the result as design/search/stage2.toml. The LNA is then laid out (doc/layout.rst) and extracted (doc/extraction.rst), and five more searches carry the extracted parasitics into every trial, which gives design/lna_sizes.toml. The sections from Bias to Trap driven from node y give the figures of the schematic search's sizes on their schematic, from the runs that they name, made while those sizes were committed. The section After extraction gives the committed sizes on their schematic, on the extraction that signoff judges and on the extraction with the feeds' and spirals' inductance.

Output trap
-----------

The inter-stage trap alone can't hold the rejection at both cap corners. cornerCAP moves every MIM by 10 %, which moves the notch of L1 and C1 by about 5 %, and the C1 sweep below shows that moving that notch trades the rejection at slow_hot against the rejection at ss_bcs at a nearly fixed sum of 30 dB. So the output match is made a second notch: L3 in parallel with C3 sits in series with Cout between d2 and rfout. It is parallel resonant near the image and blocks it, while at 5.9 GHz it is inductive and Cout is made smaller so that the two keep the series reactance of the output match. The search tunes the two notches (zero_ghz and output_zero_ghz) apart where that helps, so that at each cap corner one of them lies near 7.3 GHz, and their rejections add in dB because they sit in different stages. The trap also loads the output below the band, which holds K above 1 at ff_wcs and ss_cold, where the old topology gave K of 0.849 and 0.966.

L3 is one more spiral and C3 one more MIM. Scratch runs of the sp bench at the nine corners put the first cut's output trap (L3 of 1 nH tuned to 7.3 GHz, Cout retuned) into the earlier optimised sizes. The least rejection over the nine corners rose from 13.98 to 23.40 dB and the least K from 0.849 to 1.33, at a cost of up to 4.2 dB of S21 before the sizes were searched again. These runs are not kept. The search then sized the whole LNA with the trap in place.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - rfin
     - RF input, 50 ohm, DC blocked by Cin
   * - rfout
     - RF output, 50 ohm, DC blocked by Cout
   * - vdd
     - 1.2 V supply, the only bias that a testbench gives. Every figure on this page holds with vdd an ideal source. The block holds no decoupling of its own, so you decouple vdd to vss at its pad with negligible inductance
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
     - spiral n = 2, din = 301.31 um
     - 2.934 nH, Q 16.3
     - tunes the input to 5.9 GHz with Cin, Ls and the gate of the loaded M1
   * - M1
     - y, n1, s1
     - 200 um, 40 fingers of 5 um, L = 0.13 um
     - gm 44.8 mS, Cgg 247.6 fF
     - the planned width at 22 uA/um
   * - Ls
     - s1, vss
     - spiral n = 1, din = 220.23 um
     - 0.568 nH, Q 9.0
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
     - cap_cmim 27.25 x 27.25 um
     - 1118 fF
     - five times Cin2 (223.7 fF)
   * - L1
     - t, x
     - spiral n = 2, din = 152.03 um
     - 1.354 nH, Q 13.6
     - puts the pole at 5.9 GHz with C2 in series with Cin2, from an ideal source
   * - C1
     - t, x
     - cap_cmim 15.25 x 15.25 um
     - 351.3 fF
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
     - resonates d2 with the drain capacitance of M2, its own plate and the output branch
   * - L3
     - d2, o
     - spiral n = 2, din = 116.58 um
     - 1.000 nH, Q 12.4
     - output trap, a first guess of 1 nH
   * - C3
     - d2, o
     - cap_cmim 17.75 x 17.75 um
     - 475.4 fF
     - puts the model's zero of the output trap at 7.3 GHz
   * - Cout
     - o, rfout
     - cap_cmim 10.75 x 10.75 um
     - 175.1 fF
     - takes back the 103.9 ohm that the output trap adds at 5.9 GHz, so that with the port it presents 100 ohm at d2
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
     - rppd w = 0.5 um, l = 3.62 um
     - 2.00 kohm
     - feeds the mirror voltage to the gate of M1, and with Cin settles it within a few tens of ns after power-up

The input match counts the planned rfin pad, 60 um of TopMetal2 over a Metal1 shield tied to vss. Its plate capacitance from the kit's ITF is 13.43 fF, so the chain from Cin must show 49.97 + 1.24j ohm. The schematic has no pad, so its S11 sees that small offset.

Four choices of the first cut are not closed forms of the plan, and the optimiser can move each of them:

* L2 resonates node y at twice f_RF, so y stays low and inductive through the band. A cut with L2 tuned to y at 5.9 GHz had S11 above 0 dB from 0.8 to 3.1 GHz at every corner in `signoff sim`, where y is strongly inductive and the Miller current of Cgd1 can give the gate of M1 a negative resistance. That cut is not kept.
* Cout and the port present 100 ohm at d2, not a match to the output resistance of M2. A match would raise the gain of the second stage, and with it the Miller part of Cin2, which costs more gain at x than it gives.
* The first estimate of the input capacitance of M1 counts Cgd1 twice. The gate runs then replace it with the real gate impedance.
* Cbs is sized for a positive conductance at x on Rb2 alone at high frequency, which leaves little Q enhancement near 5.9 GHz.

Optimised sizes
---------------

design/lna_sizes.toml holds the best trial of `make optimise` (doc/optimiser.rst), the last of its searches over the parasitics of the layout, and its header names the command, seed and trial count, the reserve, the extraction that every trial carried, the figures of the search at each corner and the finalists' start-up runs. `beisize netlist lna` renders xschem/lna.sch from it, and `make lna` netlists it to build/lna/lna.spice, lays it out and extracts it. The elements outside the search (Cin and Mb) are the first cut's. Q is the spiral model's at 5.9 GHz and 27 C.

.. list-table::
   :header-rows: 1

   * - Element
     - Size
     - Value
   * - M1
     - 225 um, 45 fingers of 5 um
     - 
   * - M2
     - 50 um, 10 fingers of 5 um
     - 
   * - Lg
     - 2 turns of 8 um, din 148.82 um
     - 1.358 nH, Q 11.3
   * - Ls
     - 1 turn of 12 um, din 258.31 um
     - 0.664 nH, Q 10.7
   * - L2
     - 2 turns of 4 um, din 184.85 um
     - 1.851 nH, Q 6.5
   * - Cbs
     - 3 cap_cmim of 56.7 x 56.7 um
     - 14.49 pF
   * - C2
     - cap_cmim 15.6 x 15.6 um
     - 367.5 fF
   * - L1
     - 2 turns of 10 um, din 127.79 um
     - 1.110 nH, Q 12.8
   * - C1
     - cap_cmim 17.05 x 17.05 um
     - 438.8 fF, zero at 7.20 GHz with L1
   * - Rb2
     - rppd w = 2 um, l = 4.7 um
     - 644.2 ohm
   * - Ld
     - 2 turns of 9 um, din 154.28 um
     - 1.395 nH, Q 12.5
   * - L3
     - 1 turn of 13 um, din 171.09 um
     - 0.420 nH, Q 10.7
   * - C3
     - cap_cmim 27.05 x 27.05 um
     - 1101.9 fF, zero at 7.42 GHz with L3
   * - Cout
     - cap_cmim 13.55 x 13.55 um
     - 277.6 fF, 113 ohm at d2 with the output trap
   * - Rref
     - rppd w = 1 um, l = 10.75 um
     - 2.85 kohm, for a mirror design current of 4.87 mA with a mirror ratio of 22.5
   * - Rb1
     - rppd w = 0.5 um, l = 3.23 um
     - 1.80 kohm

4.87 mA is the mirror's design current, and the stack draws less, because M1 sits at a lower VDS than the diode Mb (Bias, below). The `signoff run signoff/lna_crossings.toml` of the section After extraction reads a supply current of 4.26 mA at typical, 3.67 mA at slow_hot and 4.95 mA at fast_cold on the extraction, and the section's `signoff sim` on the schematic reads 4.37 mA at typical.

Every spiral has a spacing of 3 um and a 10 um margin. The six markers add to 0.3171 mm2, against 0.3169 mm2 for the schematic search's sizes. The notches sit at 7.20 GHz (L1 and C1) and 7.42 GHz (L3 and C3). Over the parasitics that the last search carried, the spirals' mutual inductance among them, the sizes meet every limit at all ten corners and hold the search's reserve at the three corners of the specification.

Bias
----

benches/op.sp prints the operating point. The figures come from `signoff sim signoff/lna_crossings.toml op --schematic --samples 0` on the schematic search's sizes, which runs every corner of both configurations.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - fast_cold
     - ss_cold
     - ff_hot_low
     - tt_wcs
     - tt_bcs
     - ss_bcs
     - ff_wcs
   * - VDS1 (V)
     - 0.4430
     - 0.4301
     - 0.4531
     - 0.4024
     - 0.4413
     - 0.4532
     - 0.4314
     - 0.4069
     - 0.4739
   * - VGS2 (V)
     - 0.7332
     - 0.7447
     - 0.7267
     - 0.7829
     - 0.6675
     - 0.7247
     - 0.7429
     - 0.7639
     - 0.7088
   * - VDS minus VDSAT of M1 (mV)
     - 265.0
     - 249.4
     - 280.6
     - 250.3
     - 243.4
     - 278.4
     - 249.6
     - 219.5
     - 309.0
   * - VDS minus VDSAT of M2 (mV)
     - 482.3
     - 497.0
     - 472.3
     - 564.8
     - 390.3
     - 479.7
     - 485.2
     - 503.7
     - 468.0
   * - mirror current (uA)
     - 189.9
     - 167.5
     - 215.1
     - 169.1
     - 194.2
     - 174.9
     - 207.7
     - 198.6
     - 180.9
   * - supply current (mA)
     - 4.560
     - 3.930
     - 5.298
     - 3.880
     - 4.851
     - 4.245
     - 4.932
     - 4.558
     - 4.546

The stack runs below the current that the mirror is sized for (4.56 mA against 4.91 mA at typical), because M1 sits at 0.44 V of VDS where the mirror diode sits at its VGS. The least headroom of M1 is 219.5 mV at ss_bcs, and the budget's VDS1 above 0.45 V at ss and -40 C is not held (0.402 V at ss_cold), although M1 keeps 250 mV above VDSAT there. The two headroom rows of signoff/lna.cell.toml (at least 50 mV for M1 and for M2) are own rows.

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
   * - benches/startup.sp with benches/startup_post.py
     - ring_mv, idd_op_ma, idd_step_ma
   * - benches/ip3.sp with benches/ip3_post.py
     - iip3_dbm, gain_db, tone_slope, im3_slope, iip3_low_dbm, iip3_high_dbm

The sp bench's post script writes the sweep of every run beside its data as sp.s2p, a Touchstone 1.0 two-port in Hz with real and imaginary parts at 50 ohm, which you can open in any RF tool. A run whose Touchstone file can't be written fails. K is taken from scikit-rf, and mu of the load side is computed by the post script, because scikit-rf offers no mu.

The noise figure is found at 5.9 GHz with a one-point ngspice noise analysis. rfin is driven from a 50 ohm source and rfout loaded with 50 ohm, both noiseless. The post script adds the source's own noise at 290 K to the input-referred noise density, F = 1 + S_in / (4 k 290 K 50 ohm), so the reference stays at 290 K when the circuit runs at 85 C or -40 C, and the load's noise stays out of the figure. It also prints nf_gain_db, the transducer gain of the same circuit, which equals S21.

The nodex bench drives a 1 A test current into the gate of M2 (node x) with rfin and rfout terminated in 50 ohm, so v(xdut.x) is the driving-point impedance of that node. Its post script takes the real part of 1/v(xdut.x) from 0.1 to 20 GHz and prints the least value and its frequency. A negative conductance at x can make the loop through M2, Cbs and the trap oscillate while K and mu at the ports still look stable. The least net conductance must be at least 0.1 mS at every corner of both configurations. signoff judges own rows on the extracted netlist too, which the LNA does not have yet, so this limit is held by tests/test_lna_design.py in CI on the schematic search's sizes and by the optimiser as its constraint, and the bench is not listed in signoff/lna.cell.toml. On a first cut without the output trap the check failed with -2.18 mS at 1.42 GHz at typical and -3.02 mS at fast_cold, because below about 2 GHz L2 ties s2 to y, and C2 with the trap then adds to the gate-source capacitance of M2 against Cbs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least net conductance into x (mS)
     - At (GHz)
   * - typical
     - 1.542
     - 7.35
   * - slow_hot
     - 2.331
     - 7.02
   * - fast_cold
     - 0.277
     - 7.75
   * - ss_cold
     - 0.687
     - 7.44
   * - ff_hot_low
     - 2.284
     - 7.28
   * - tt_wcs
     - 1.468
     - 7.05
   * - tt_bcs
     - 1.728
     - 7.68
   * - ss_bcs
     - 2.702
     - 7.65
   * - ff_wcs
     - 0.212
     - 7.11

These figures come from `python3 -m pytest -q -s tests/test_lna_design.py` on the schematic search's sizes. On these sizes the least conductance lies near the two notches, 7.0 to 7.8 GHz, and no longer below 2 GHz.

The start-up bench ramps vdd from 0 to its corner's value in 5 ns, drives rfin from a 50 ohm source that steps by 10 mV at 60 ns with a 10 ps edge, and loads rfout with 50 ohm. Its post script prints ring_mv, the peak-to-peak of rfout from 90 to 100 ns, with the supply current at the operating point and just before the step. ring_mv is left out when the supply current at the step is more than 1 % off its operating point, because the input must step once the bias has settled, and the whole run is void when it stops short of 100 ns or takes a time step above 5 ps in the window. A post script exits 0 with a figure left out, so that signoff fails only the rows of that figure, and exits 1 on bad data, which voids every figure of the run. Rb1 and Cin set how fast the gate of M1 settles, which is why the search keeps Rb1 at 3 kohm or less. The earlier 10 kohm Rb1 left the supply current at 2.62 mA at 60 ns against 3.84 mA at DC at typical, so that bench refused it.

Two-tone IIP3 bench
~~~~~~~~~~~~~~~~~~~

benches/ip3.sp drives rfin from a 50 ohm source with two tones of equal available power at 5.895 and 5.905 GHz, and loads rfout with 50 ohm. The third-order products fall at 5.885 and 5.915 GHz. vdd is a DC source at its corner's value, and every transient starts from the operating point. The control block runs one transient at each input level, -50, -45, -40 and -35 dBm of available power a tone, with alterparam and reset between them. Each run settles for 30 ns and then writes rfout over a 200 ns window on a uniform 5 ps grid (ip3_level1.data to ip3_level4.data, each with its level). The deck writes its tones, settling time, window, grid step, largest time step and level count to ip3_deck.data, and the post script fails when any of them differs from its own. A run at one corner takes about 2 minutes.

Every tone and product lies on a 5 MHz grid, so the window holds a whole number of periods of each, and the post script takes the amplitude of each line by projecting rfout onto its exact frequency. Powers are in dBm into the 50 ohm load. No product of the two tones, of any order, falls midway between the lines near 5.9 GHz (5.88, 5.89, 5.90, 5.91 and 5.92 GHz), so the largest amplitude at those points is the run's numerical floor. A tone or product less than 20 dB above the floor fails the run. A missing level file, a missing or garbled column and a window that is short or off the grid fail it too.

Each tone is paired with its nearer product, 5.895 with 5.885 GHz (the low side) and 5.905 with 5.915 GHz (the high side), and two fits are made over all four levels. A least-squares line of free slope checks that the tone grows by 1 dB/dB and the product by 3 dB/dB, each within 0.2. Lines of fixed slope 1 and 3, fitted to the same points, give the gain and the offset of the products, and the input level where they cross is the intercept of that side. iip3_dbm is the lower of the two intercepts. When a slope is outside 0.2, the levels are taken to have driven the cell into compression, so no iip3_dbm is printed and the run fails. Points are never dropped to make a slope fit, and at least three levels are needed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - iip3_dbm
     - input IP3, the lower intercept of the two sides, in dBm of available power a tone
   * - gain_db
     - the mean gain of the two tones from the slope-1 fits
   * - tone_slope
     - the free slope of the two tones that lies furthest from 1
   * - im3_slope
     - the free slope of the two products that lies furthest from 3
   * - iip3_low_dbm, iip3_high_dbm
     - the intercept of each side

The deck tightens reltol to 1e-5 and vntol to 10 nV and limits the time step to 1 ps. At the default reltol of 1e-3 the Newton iterations stop early, and in scratch runs at typical, which are not kept, the products at -40 dBm read 0.7 dB low with a 1 ps step and still 0.3 dB low with a 0.5 ps step. With the bench's settings at typical, halving the largest step to 0.5 ps moved iip3_dbm by 0.018 dB, reltol 1e-6 with vntol 1 nV moved it by 0.007 dB, and 60 ns of settling in place of 30 ns moved it by less than 0.0001 dB.

The figures below come from `signoff sim signoff/lna_crossings.toml ip3 --schematic -j 3` with the bench of commit 8af282e on the schematic search's sizes. No slope lies more than 0.03 from 1 or 3 at any corner, against the 0.2 that the check allows, and the low side gives the lower intercept at each. gain_db lies 0.02 to 0.03 dB below s21_db of the Results section at the three corners of the specification. fast_cold misses the stretch row iip3_dbm (at least -10 dBm) by 0.40 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - iip3_dbm (dBm)
     - gain_db (dB)
     - tone_slope
     - im3_slope
   * - typical
     - -9.08
     - 16.17
     - 0.996
     - 3.024
   * - slow_hot
     - -8.32
     - 12.89
     - 0.997
     - 3.024
   * - fast_cold
     - -10.40
     - 19.03
     - 0.995
     - 3.028
   * - ss_cold
     - -9.99
     - 17.12
     - 0.995
     - 3.010
   * - ff_hot_low
     - -8.73
     - 14.87
     - 0.996
     - 3.030
   * - tt_wcs
     - -9.30
     - 14.63
     - 0.996
     - 3.024
   * - tt_bcs
     - -9.36
     - 17.37
     - 0.996
     - 3.011
   * - ss_bcs
     - -8.13
     - 15.67
     - 0.997
     - 3.004
   * - ff_wcs
     - -9.95
     - 16.37
     - 0.995
     - 3.022

After extraction
----------------

The committed sizes were searched over the parasitics of the layout (doc/optimiser.rst), so they meet the rows only with them. The table gives each binding row's worst figure over all ten corners of both configurations on three netlists of the committed sizes, with the corner where it is worst.

- Schematic: `signoff sim signoff/lna_crossings.toml sp --schematic --samples 0` and the same for noise.
- Judged by signoff: `signoff run signoff/lna_crossings.toml` on build/lna/lna_extracted.spice, the extraction without the feeds' inductance (the extraction page).
- With the feeds' and spirals' inductance: `beisize judge lna --parasitics build/lna/lna_extracted_inductive.spice` (`make check-feeds`), which carries the feeds' L and K and every spiral pair's mutual inductance.

All three ran on the sizes of the seed-7 search, drawn with L1 and Ld 235 um apart.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Judged by signoff
     - With the feeds' and spirals' inductance
   * - s21_db
     - at least 12 dB
     - 12.88 (slow_hot)
     - 10.75 (slow_hot)
     - 13.15 (slow_hot)
   * - nf_db
     - at most 4 dB
     - 3.28 (slow_hot)
     - 3.75 (slow_hot)
     - 3.60 (slow_hot)
   * - s11_db
     - at most -10 dB
     - -3.93 (fast_cold)
     - -13.40 (slow_hot)
     - -10.18 (ff_wcs)
   * - rejection_db
     - at least 15 dB
     - 13.82 (fast_cold)
     - 15.10 (slow_hot)
     - 15.84 (ss_bcs)
   * - idd_ma
     - at most 6 mA
     - 5.09 (fast_cold)
     - 4.95 (fast_cold)
     - 4.95 (fast_cold)
   * - k_min
     - at least 1
     - 1.394 (fast_cold)
     - 2.428 (fast_cold)
     - 1.756 (ff_wcs)
   * - mu_min
     - at least 1
     - 1.000005 (fast_cold)
     - 1.000008 (fast_cold)
     - 1.0000 (fast_cold)
   * - node-x conductance
     - at least 0.1 mS (own)
     - 
     - 
     - 0.848 mS (ff_wcs)

signoff's run also met ring_mv (0.0011 to 0.0097 mV over the ten corners), rejection_mc_db (least 22.09 dB over the 30 samples at typical) and the two headroom rows (least 154.3 mV for M1 at ss_bcs and 410.1 mV for M2 at ff_hot_low), which it judges on the extraction, because the own extraction keeps the schematic's device names.

Only the netlist with the feeds' and spirals' inductance is the drawn circuit, and it meets every binding row at every corner, with the least margins on S11 at ff_wcs (0.18 dB), NF at slow_hot (0.40 dB) and rejection at ss_bcs (0.84 dB). The schematic misses S11 and rejection, because the sizes expect the feeds' inductance and capacitance. The netlist that signoff judges has the capacitance without the inductance and misses S21 the other way, so that row stays open in signoff/pending as a 'tool:' row, with `beisize judge` as its stand-in in CI.

The stretch rows in the same `signoff run signoff/lna_crossings.toml`, on the netlist that it judges, are s22_db -4.43 dB at ff_wcs, rejection_stretch_db 15.10 dB at slow_hot, paper_power_ma 4.95 mA at fast_cold (met) and paper_area_um2 1.4419 mm2 (missed, doc/layout.rst). iip3_dbm was not measured at nine of the ten corners, and the IIP3 bench refused each of them for one of two reasons. At five corners the IM3 product's slope over the levels lay more than 0.2 from 3. At four the IM3 product at 5.885 GHz stood less than 20 dB above the run's numerical floor at the lowest level (-50 dBm), 15.1 dB at typical. So this stretch row is unmeasured on the extraction.

These are the recorded attempts on the rows after extraction.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - the schematic search's sizes (design/search/stage2.toml) over their own extraction, sp at typical and slow_hot
     - S21 10.22 and 8.52 dB, S11 -7.33 and -6.94 dB with the feeds' inductance (`beisize optimise`'s evaluate, build/probe_par and build/diag)
   * - the same sizes with 4 um tracks in place of 10 um, over their own extraction
     - S21 10.57 and 8.87 dB, S11 -7.55 and -7.03 dB, so narrower tracks win little, and the tracks stayed at 10 um
   * - the search within 1.25 times of stage 2 over its extraction (seed 3, 1200 trials, design/search/stage3.toml)
     - summed shortfall 0.2410, S21 11.39 dB at slow_hot and S11 -9.62 dB at ff_wcs, under their limits
   * - the search within 1.5 times of stage 3 over its extraction (seed 4, 1200 trials, design/search/stage4.toml)
     - summed shortfall 0.0089, every limit met at all nine corners, the reserve missed on rejection at fast_cold only
   * - the search within 1.25 times of stage 4 over its extraction with the spirals' mutuals, L1 and Ld 235 um apart (seed 5, 1200 trials, design/search/stage5.toml)
     - no shortfall over that extraction, but S11 -9.85 dB at ff_wcs once drawn and extracted again
   * - the search within 1.1 times of stage 5 over its extraction (seed 6, 600 trials, design/search/stage6.toml)
     - no shortfall over that extraction, and every row met at the nine corners that it carried once drawn and extracted again, but K 0.933 and mu 0.997 at ss_cold_wcs (`make check-feeds` at a8cae7f)
   * - the search within 1.25 times of stage 6 over its extraction, with ss_cold_wcs among its corners (seed 7, 1200 trials, design/lna_sizes.toml)
     - no shortfall over that extraction, and every row met at all ten corners once drawn and extracted again, with K 1.832 at ss_cold_wcs (`beisize optimise`'s evaluate on build/lna/lna_extracted_inductive.spice, as `beisize judge` runs it)

Results on the schematic
------------------------

The figures come from `signoff run signoff/lna.toml` and `signoff run signoff/lna_crossings.toml` on the schematic search's sizes (design/search/stage2.toml), run while they were the schematic search's sizes and before the LNA was laid out, with the 30 mismatch samples of sp at typical. Every binding row is met on the schematic at every corner of both configurations, and at the three corners of the specification each ranked row also holds the search's reserve (in brackets). The two runs agree at the three corners that they share.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_hot
     - fast_cold
   * - s21_db
     - at least 12 dB (12.5 dB reserved)
     - 16.20
     - 12.91
     - 19.06
   * - nf_db
     - at most 4 dB (3.8 dB reserved)
     - 2.63
     - 3.64
     - 1.78
   * - s11_db
     - at most -10 dB (-11 dB reserved)
     - -15.51
     - -11.42
     - -13.59
   * - rejection_db
     - at least 15 dB (16 dB reserved)
     - 23.24
     - 16.85
     - 17.60
   * - idd_ma
     - at most 6 mA (5.7 mA reserved)
     - 4.560
     - 3.929
     - 5.298
   * - k_min
     - at least 1 (1.05 reserved)
     - 1.628
     - 2.285
     - 1.130
   * - mu_min
     - at least 1
     - 1.0000062
     - 1.0000090
     - 1.0000038
   * - ring_mv
     - at most 1 mV
     - 0.0084
     - 0.0018
     - 0.0174
   * - m1_headroom_mv
     - at least 50 mV (own row)
     - 265.0
     - 249.4
     - 280.6
   * - m2_headroom_mv
     - at least 50 mV (own row)
     - 482.3
     - 497.0
     - 472.3
   * - s22_db
     - at most -10 dB (stretch)
     - -3.53
     - -3.60
     - -3.80

At the crossings the limits alone apply.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - tt_wcs
     - tt_bcs
     - ss_bcs
     - ff_wcs
   * - s21_db
     - at least 12 dB
     - 17.15
     - 14.89
     - 14.66
     - 17.40
     - 15.70
     - 16.41
   * - nf_db
     - at most 4 dB
     - 1.98
     - 3.29
     - 2.89
     - 2.48
     - 3.16
     - 2.11
   * - s11_db
     - at most -10 dB
     - -14.90
     - -15.05
     - -11.61
     - -14.71
     - -14.41
     - -11.71
   * - rejection_db
     - at least 15 dB
     - 24.15
     - 22.23
     - 19.25
     - 16.95
     - 15.96
     - 22.29
   * - idd_ma
     - at most 6 mA
     - 3.880
     - 4.851
     - 4.245
     - 4.932
     - 4.557
     - 4.546
   * - k_min
     - at least 1
     - 1.222
     - 2.061
     - 1.655
     - 1.579
     - 2.139
     - 1.135
   * - mu_min
     - at least 1
     - 1.0000047
     - 1.0000074
     - 1.0000075
     - 1.0000050
     - 1.0000060
     - 1.0000057
   * - ring_mv
     - at most 1 mV
     - 0.0103
     - 0.0037
     - 0.0088
     - 0.0088
     - 0.0012
     - 0.0082
   * - m1_headroom_mv
     - at least 50 mV (own row)
     - 250.3
     - 243.4
     - 278.4
     - 249.6
     - 219.5
     - 309.0
   * - m2_headroom_mv
     - at least 50 mV (own row)
     - 564.8
     - 390.3
     - 479.7
     - 485.2
     - 503.7
     - 468.0
   * - s22_db
     - at most -10 dB (stretch)
     - -3.19
     - -3.88
     - -3.11
     - -4.67
     - -5.49
     - -2.64

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - rejection_mc_db
     - at least 15 dB in 30 samples
     - 23.00 dB least, at typical
   * - notch_mc_spread (stretch)
     - at most 0.01
     - 0.00031
   * - rejection_stretch_db and paper_rejection_db (stretch)
     - at least 25 dB and 27 dB
     - missed, 15.96 dB at ss_bcs
   * - paper_s21_db and paper_nf_db (stretch)
     - at least 15.2 dB, at most 3.2 dB
     - missed, 12.91 dB and 3.64 dB at slow_hot
   * - paper_power_ma (stretch)
     - at most 5.08 mA
     - missed, 5.298 mA at fast_cold
   * - iip3_dbm (stretch)
     - at least -10 dBm
     - missed, -10.40 dBm at fast_cold (the IIP3 bench, run of 8af282e)
   * - paper_area_um2 (stretch)
     - at most 690000 um2
     - not measured, no layout yet

mu_min falls at 0.1 GHz at every corner. There the output DC block Cout makes \|S22\| nearly 1, and mu tends to 1/\|S22\|, so it stands a few parts in 1e6 above 1 on any design. sp_post.py prints ten digits for this reason. ring_mv stays below 0.02 mV at every corner, the tail of the bias settling, because a stable design rings down within a few ns of the step.

The output trap costs S22. It reads -2.6 to -5.5 dB over the band at the nine corners, against -8.9 to -9.4 dB at the three corners of the specification before the trap. The search ranks only the binding rows, and s22_db is a stretch row.

The thinnest margins against the limits are at slow_hot (S21 0.91 dB, NF 0.36 dB, S11 1.42 dB), at ss_bcs (rejection 0.96 dB) and at fast_cold and ff_wcs (K 0.13). The node-x margin is thinnest at ff_wcs (0.212 mS against 0.1 mS).

Monte Carlo and its hand figure
-------------------------------

The Monte Carlo rows run the sp bench on 30 fixed-seed samples at typical with the kit's mismatch models. They cover mismatch only. The spiral model has no statistical term, so L1 and L3 never vary, and the process spread of C1 is covered by the cap corners instead. MOS mismatch is in the samples (the supply current spreads from 4.27 to 4.92 mA), but it hardly moves the notch.

The kit's cap_cmim draws one area factor a device, with a sigma of 0.01, and divides its deviation by the root of the area in um2, so a square MIM of side a um varies by 0.01/a. The inter-stage notch follows 1/sqrt(L1 C1) and therefore half of C1's spread. C1 is 16.25 um square, which gives

    sigma/mean of the notch = 0.5 x 0.01 / 16.25 = 3.08e-4

The other MIMs were checked with ``beisize sweep lna NAME --from 0.98 --to 1.02 --steps 3 --corners typical`` at b57bec5 with the sweep code of 5248d60, which gives the sensitivity of notch_ghz to each. Only C1 counts.

.. list-table::
   :header-rows: 1

   * - MIM
     - Drawn
     - sigma of C
     - notch sensitivity
     - notch sigma
   * - C1
     - 16.25 um
     - 6.15e-4
     - -0.487
     - 2.99e-4
   * - C3
     - 27.1 um
     - 3.69e-4
     - -0.013
     - 4.8e-6
   * - C2
     - 18.8 um
     - 5.32e-4
     - -0.0013
     - 7e-7
   * - Cout
     - 11.95 um
     - 8.37e-4
     - -0.0013
     - 1.1e-6
   * - Cbs
     - 7 units of 53.9 um
     - 7.0e-5
     - 0.0005
     - 4e-8

The simulated spread agrees with the hand figure.

.. list-table::
   :header-rows: 1

   * - Source
     - notch sigma/mean
   * - hand figure, C1 alone
     - 3.08e-4
   * - notch_mc_spread in `signoff run signoff/lna.toml` (30 samples)
     - 3.06e-4
   * - tests/test_montecarlo.py, the same 30 samples from `signoff sim`, population sigma
     - 3.01e-4

The test requires the two within a factor of 2, and it reads the kit's mismatch sigma from its cap_cmim model, so a change in the kit shows there. The signoff figure is from the run of b57bec5 with these sizes, and the test's figure from its run at 5248d60.

C1 at the slow cap corners
--------------------------

The crossing corner ss_bcs (ss, 85 C, bcs passives) differs from slow_hot (ss, 85 C, wcs passives) in its passives only, and those pull the trap's notch apart. On the sizes of commit 7a462f4, before the output trap, the notch lies at 7.06 GHz at slow_hot and at 7.79 GHz at ss_bcs, on either side of the 7.3 GHz image, and ss_bcs gets 13.98 dB of rejection, below the 15 dB limit. C1 sets where the notch falls between the two corners, so a sweep of C1 alone shows how much rejection the notch position can give at both.

You sweep one element of a sizes file with `beisize sweep`. It scales the element by each factor, keeps every other size, and runs the sp, noise and nodex benches on the xschem netlist of each point at the corners named, one point after another in its own run folder under --work. A MIM is scaled in capacitance with its unit count kept, an nmos in whole fingers (halves rounded up), and an rppd in resistance at its own width. A spiral is refused. The table gives the factor asked and the factor drawn, because the MIM grid, the finger count and the rppd grid round the element. A factor that gives an element already drawn at an earlier factor, or one that can't be drawn (under one finger, or an rppd under the kit's least length), is skipped and printed with its reason. A point whose run fails is printed with its error, and the command then exits non-zero. The corners are those of the main and the crossings configurations, by name, and the whole table is also written as sweep.csv in the work folder. With --record PAGE it also writes a reStructuredText page of the worst figure of every binding row at each point, which is how the W2 sweep of the faults page is kept.

The figures below come from this run, made with the code of commit 1e2fa8f on the sizes that it holds (those of commit 7a462f4, which have no output trap and which today's sizes reader refuses):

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

Only a C1 of 421.0 fF (factor 1.02) gives 15 dB at both corners, 15.06 dB at slow_hot and 15.03 dB at ss_bcs, and there S11 at slow_hot rises to -9.57 dB, above its -10 dB limit. From a factor of 0.96 to 1.1 the sum of the two rejections stays between 29.9 and 30.4 dB, so moving the notch trades one corner against the other nearly dB for dB. 16 dB at slow_hot (the limit plus the 1 dB that the search keeps in reserve) together with 15 dB at ss_bcs needs 31 dB, which no C1 gives, so the notch position alone can't reach it. This is why the output match was made a second notch (Output trap, above).

Results of the first cut
------------------------

benches/sp.sp runs one S-parameter sweep from 0.1 to 20 GHz in 10 MHz steps with 50 ohm ports and writes it to its run folder. benches/sp_post.py prints the figures under the names of the locked limits. The figures below come from `signoff sim signoff/lna.toml sp --schematic --samples 0`, and the Monte Carlo rows from `signoff run signoff/lna.toml`. Both ran on the first cut of commit 6bbf1d5, which had no output trap and an Rb1 of 10 kohm, at the three corners of the specification.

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

Design-review finding 9 asks for the rejection of the trap alone, driven from the real impedance at node y, beside the whole LNA's rejection at both cap corners. `beisize trap --from-y design/lna_sizes.toml`, run on the schematic search's sizes, works it out from the closed form at each corner of the specification. M1 drives y as a current, so the figure is \|Vx / I\| into y, with ro of M1 and Cdd1 from a stage run, the L2 branch (the spiral model in series with Cbs), C2, and L1 and C1 at the corner's temperature and cap corner. Cin2 and the conductance at x come from a stage run of the loaded M2 at the same corner, with Ld, the output trap, Cout and the port on its drain. The ideal-source figure drives t from a voltage source. The figures below come from that command on the schematic search's sizes, and the rejection_db column from the `signoff run` of the Results section. The command covers the corners of the specification only, where the cap corners come with their MOS corners (cap wcs at slow_hot, cap bcs at fast_cold).

.. list-table::
   :header-rows: 1

   * - Corner
     - Cap corner
     - Trap alone from y (dB)
     - Trap alone from an ideal source (dB)
     - rejection_db of the LNA (dB)
   * - typical
     - typ
     - 15.25
     - 23.51
     - 23.24
   * - slow_hot
     - wcs
     - 11.06
     - 18.88
     - 16.85
   * - fast_cold
     - bcs
     - 11.66
     - 20.56
     - 17.60

At both cap corners the inter-stage trap alone falls short of the 15 dB limit, and the output trap with the input and output networks adds the 5.8 to 5.9 dB that the LNA meets it with. The closed form holds the current at its sized value at every corner, and takes Cin2 at 5.9 GHz for 7.3 GHz too. tests/test_interstage.py compares the closed form with an ngspice run of the same network at the typical corner.

Tests
-----

.. list-table::
   :header-rows: 1

   * - Test
     - Checks
   * - tests/test_sp_bench.py
     - the sp bench on passive two-ports in tests/cases (a 6 dB pad, a mismatched load, a gain block and an LC notch at 7.3 GHz) against closed forms, the worst-of-band picks in both orders, the schematic search's LNA (design/search/stage2.toml) at typical against the figures printed before K came from scikit-rf (within 1e-6 absolute), its sp.s2p read back against the sweep, and a Touchstone file that can't be written, and a figure left out that fails the post script only when it is required
   * - tests/test_ip3_bench.py
     - the IIP3 bench on memoryless cubics in tests/cases against the hand intercept (within 0.3 dB) and driven into compression, both slope limits at 0.19 and 0.21 in both directions on synthetic runs, the worse side and the furthest slope picked in both orders, the 20 dB floor margin, missing lines, levels and files, changed settings, garbled columns, and the schematic search's LNA (design/search/stage2.toml) at typical
   * - tests/test_montecarlo.py
     - the kit's cap_cmim mismatch sigma read from its model, garbled and missing model files, the hand sigma of a unit and of an array, and the notch sigma/mean of 30 mismatch samples at typical within a factor of 2 of the hand figure
   * - tests/test_faults.py
     - every fault patch of signoff/trap.toml and signoff/lna.toml starts by saying that it is a deliberate test bug and applies to the committed files without offset or fuzz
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
     - each row just inside and just outside its reserve at a locked corner and at a crossing, the summed shortfall against a hand value, mu never ranked, the least-area pick in both orders, the best-trial picks, the finalists' start-up check, bad rows and corners, a failed ngspice run and bad bench files failing their trial, the same best trial from the same seed, and one real trial from the committed sizes
   * - tests/test_judge.py
     - beisize judge on made-up figures: each kind of row just inside and just outside its limit, the worst corner named in both orders, a figure that a run can't give missing its row, and a missing figure or netlist failing the run
   * - tests/test_spiral_coupling.py
     - the spirals' signed mutuals in the extraction: translated spirals side by side couple negatively and a mirrored one positively, ports in line with the centre fail, the coupled shares and K as written, and in ngspice the split spiral's impedance within 1e-6 of the model's and the coupled pair's transimpedance within 1 % of the Neumann mutual
   * - tests/test_lna_extraction.py
     - the LNA drawn and extracted from the committed sizes: every schematic device with its sizes, and the judged netlist without L or K beside the inductive one
   * - tests/test_parasitics.py
     - the overlay of a trial's sizes on an extraction: the same sizes give the extraction back, new sizes move the devices, the plates and the Cbs count while wiring and feeds stay, a spiral's coupled share keeps its place while its plates and crossing follow the trial, a share as large as the trial's coil fails, and a device missing from either netlist or a missing or garbled extraction fails
   * - tests/test_lna_design.py
     - the committed sizes' header, and over the extraction that their search carried (built by make), their reserve at the three corners of the specification and their node-x conductance against the 0.1 mS margin at all ten corners
   * - tests/test_corners.py
     - the corners of both configurations and their union, and bad configurations that must fail
   * - tests/test_startup_bench.py
     - the start-up bench on a van der Pol tank, the same tank damped, a damped sinusoid against its formula, bias that settles just inside and just outside 1 %, and short, coarse, garbled and incomplete runs
   * - tests/test_sweep.py
     - the scaled MIM, nmos and rppd against hand calculations, the skipped points, each refusal with nothing run, failed points, and one real point against optimise.evaluate of the same sizes
