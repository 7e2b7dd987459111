Planted faults
==============

The LNA's faults are planted by signoff in a copy of the project. Each is a patch in tests/faults/ to beisize/netlist.py, the code that renders design/lna_sizes.toml into xschem/lna.sch, and never to the sizes file itself, because every search rewrites that file and the patch would no longer apply. The fault's build, `make lna-rendered`, renders the schematic anew from the sizes and netlists it, and signoff then simulates the one row that the fault must fail at the three corners of signoff/lna.toml. A fault is caught when that row's schematic item goes from pass to fail. The crossings configuration holds no faults.

.. list-table::
   :header-rows: 1
   :widths: 18 22 30 12 18

   * - Fault
     - Patch
     - Planted as
     - Must fail
     - Caught with
   * - m2_half_width
     - m2_half_width.patch
     - M2 drawn with 8 fingers, half of the committed 16
     - rejection_db
     - 11.70 dB at slow_hot
   * - m2_half_width_match
     - m2_half_width.patch
     - the same patch
     - s11_db
     - -6.89 dB at fast_cold
   * - c1_low
     - lna_c1_low.patch
     - C1 drawn at 80 % of its capacitance, on the MIM grid (14.55 um square for 16.25 um, 80.2 %)
     - rejection_db
     - 8.47 dB at fast_cold
   * - m2_oversized
     - m2_oversized.patch
     - M2 drawn with 19 fingers, the first count at which the W2 sweep shows K below 1
     - k_min
     - 0.9969 at fast_cold
   * - ls_short_both
     - ls_short_both.patch
     - s1 joined to vss, which shorts Ls and puts the source of M1 on vss
     - s11_db
     - -0.27 dB at slow_hot

The last column is the worst figure of each fault's row in `signoff run signoff/lna.toml` of the clean-clone CI run at commit d835c8b, which caught all five. The earlier `signoff run signoff/lna.toml --only faults` on the tree of b14ee11 gave the same figures. The layout half of ls_short_both, and ls_short_layout, which must fail lvs, wait for the LNA layout and stay in signoff/pending.

W2 sweep
--------

The faults on M2 are aimed by a sweep of M2 from 0.5 to 4 times its fingers at the three locked corners, every other size kept. You rerun it with

.. code-block:: sh

   make sweep-w2

which runs ``beisize sweep lna M2 --from 0.5 --to 4 --steps 57 --work build/sweep_w2 --record doc/sweep_w2.rst``. With 16 fingers this is every count from 8 to 64. The record page (M2 sweep) holds the worst figure of every binding row and the least node-x conductance at each count. `make optimise` runs the sweep again after the search, and when the committed finger count or the first count with K below 1 moves, you change the counts named in m2_half_width.patch and m2_oversized.patch to match.

The counts below are taken from the record at b14ee11 (worst corner in parentheses).

.. list-table::
   :header-rows: 1

   * - M2 fingers
     - S21 dB
     - S11 dB
     - rejection dB
     - K
     - node x mS
     - rows missed
   * - 8
     - 9.46 (slow_hot)
     - -6.89 (fast_cold)
     - 11.70 (slow_hot)
     - 2.070
     - 2.617
     - s21_db, nf_db, s11_db, rejection_db
   * - 12
     - 11.84 (slow_hot)
     - -9.25 (fast_cold)
     - 14.61 (slow_hot)
     - 1.545
     - 1.285
     - s21_db, s11_db, rejection_db
   * - 13
     - 12.22 (slow_hot)
     - -10.16 (fast_cold)
     - 15.25 (slow_hot)
     - 1.397
     - 1.020
     - none
   * - 16 (committed)
     - 12.91 (slow_hot)
     - -11.42 (slow_hot)
     - 16.85 (slow_hot)
     - 1.130
     - 0.277
     - none
   * - 17
     - 13.02 (slow_hot)
     - -11.51 (slow_hot)
     - 17.27 (slow_hot)
     - 1.075
     - 0.114
     - none
   * - 18
     - 13.08 (slow_hot)
     - -11.46 (slow_hot)
     - 17.64 (slow_hot)
     - 1.032
     - -0.086
     - none
   * - 19
     - 13.08 (slow_hot)
     - -11.26 (slow_hot)
     - 17.95 (slow_hot)
     - 0.997
     - -0.194
     - k_min, mu_min
   * - 24
     - 12.59 (slow_hot)
     - -9.60 (slow_hot)
     - 18.91 (slow_hot)
     - 0.892
     - -0.577
     - s11_db, k_min, mu_min
   * - 32
     - 10.99 (slow_hot)
     - -7.69 (slow_hot)
     - 19.31 (slow_hot)
     - 0.767
     - 0.122
     - s21_db, s11_db, k_min, mu_min
   * - 64
     - 5.33 (slow_hot)
     - -5.91 (slow_hot)
     - 18.94 (slow_hot)
     - 0.549
     - -1.708
     - s21_db, s11_db, k_min, mu_min

K is worst at fast_cold at every count. Every count under 13 misses S11, S21 and rejection together, so the half-width M2 fails two rows and has two entries.

The sweep does not bear out the design review's expectations for M2 (finding 6). A smaller M2 gives less negative conductance at x in parallel terms, not more. The series resistance -gm2/(w^2 Cgs2 Cbs) grows as W2 falls, but the conductance that it puts across x scales with gm2 Cgs2/Cbs, and the least node-x conductance rises from 0.28 mS at 16 fingers to 2.62 mS at 8. Rejection still falls, by 5.2 dB at slow_hot, because the smaller Cin2 moves the trap's pole up and away from 5.9 GHz, and S21 and S11 fall too. An oversized M2 does reach K below 1, at 19 fingers (1.19 times), where node x has gone negative one count earlier. K at 19 fingers is 0.9969, so this fault holds little margin, and a new search can move the count either way.

C1 low
------

A C1 at 80 % moves the inter-stage notch above the 6.5 to 8.5 GHz span of the sp bench at fast_cold, so notch_ghz can't be had there. ``beisize sweep lna C1 --from 0.8 --to 1.0 --steps 3`` at b57bec5 with the changes of 5248d60 gave these figures from the run folders of the 0.8 point.

.. list-table::
   :header-rows: 1

   * - Corner
     - rejection dB
     - S21 dB
     - notch GHz
   * - typical
     - 10.53
     - 16.47
     - 8.321
   * - slow_hot
     - 11.23
     - 13.63
     - 7.927
   * - fast_cold
     - 8.47
     - 19.05
     - above 8.5

The first fault run missed this fault, because the sp post script then exited 1 when notch_ghz was missing, and signoff voids every figure of a run whose post script fails, so the rejection at fast_cold gave no value instead of failing. A post script now exits 0 with the missing figure named on stderr. Its own rows then find no value at that run, which signoff counts against them, and the other rows are judged as usual.
