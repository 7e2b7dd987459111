Planted faults
==============

The LNA's faults are planted by signoff in a copy of the project. The size faults are patches in tests/faults/ to beisize/sizes.py, the code that reads design/lna_sizes.toml for both the schematic and the layout generator, and never to the sizes file itself, because every search rewrites that file and the patch would no longer apply. The fault's build, `make lna-rendered`, renders the schematic anew, netlists it, draws the layout and extracts it, so the fault is in every view. The layout short is a patch to the layout generator, and ls_short_both is a patch to beisize/netlist.py's pin table, which the schematic and the layout generator both read. The crossings configuration holds no faults.

signoff judges the extraction without the feeds' inductance, and the sizes are searched over the extraction with it, so signoff's s21_db is open as a 'tool:' row (the extraction page). A fault aimed at a row that signoff can't judge is therefore given as a command, `make check-feeds`, which runs `beisize judge` on the inductive extraction of the faulted copy, and it is caught when that command fails and prints the missed row. The others are caught by signoff's own items.

.. list-table::
   :header-rows: 1
   :widths: 18 20 30 14 18

   * - Fault
     - Patch
     - Planted as
     - Must fail
     - Caught with
   * - m2_half_width
     - m2_half_width.patch
     - M2 read with 5 fingers, half of the committed 10
     - s21_db, by beisize judge
     - s21_db 11.90 dB at slow_hot, beside NF and rejection
   * - m2_half_width_noise
     - m2_half_width.patch
     - the same patch
     - nf_db, by beisize judge
     - nf_db 4.10 dB at slow_hot
   * - c1_low
     - lna_c1_low.patch
     - C1 read at 80 % of its capacitance, on the MIM grid
     - rejection_db, by beisize judge
     - rejection_db 4.54 dB at ss_bcs
   * - m2_oversized
     - m2_oversized.patch
     - M2 read with 18 fingers, where the W2 sweep shows the least K
     - k_min
     - not caught, listed as lna:faults:m2_oversized
   * - ls_short_both
     - ls_short_both.patch
     - s1 joined to vss in both views, which shorts Ls and puts the source of M1 on vss
     - s11_db
     - s11_db -3.73 dB at slow_hot
   * - ls_short_layout
     - ls_short_layout.patch
     - a TopMetal2 strip from Ls's s1 lead to its vss lead, drawn below the corridors and outside the IND marker
     - lvs
     - lvs: the source of M1 on vss and Ls missing from the layout

The last column comes from `signoff run signoff/lna.toml` on the sizes of the seed-7 search, with L1 and Ld 235 um apart and the spirals' mutual inductance in the inductive extraction. beisize judge runs all ten corners of both configurations, so its figures may come from a crossing. A fault that fails no row stays in as a listed miss in signoff/pending, with the sweep as its record.

W2 sweep
--------

The faults on M2 are aimed by a sweep of M2 from 0.5 to 4 times its fingers at the three locked corners, every other size kept, over the parasitics of the inductive extraction, which `beisize judge` holds. You rerun it with

.. code-block:: sh

   make sweep-w2

which runs ``beisize sweep lna M2 --from 0.5 --to 4 --steps 57 --work build/sweep_w2 --parasitics build/lna/lna_extracted_inductive.spice --record doc/sweep_w2.rst``. With 10 fingers this is every count from 5 to 40. The record page (M2 sweep) holds the worst figure of every binding row and the least node-x conductance at each count. `make optimise` runs the sweep again after the search, and when the committed finger count or the count of least K moves, you change the counts named in m2_half_width.patch and m2_oversized.patch to match.

The counts below are taken from that record, made on the sizes of the seed-7 search (worst corner in parentheses).

.. list-table::
   :header-rows: 1

   * - M2 fingers
     - S21 dB
     - NF dB
     - S11 dB
     - rejection dB
     - K
     - node x mS
   * - 5
     - 11.89 (slow_hot)
     - 4.07 (slow_hot)
     - -13.29 (fast_cold)
     - 14.24 (fast_cold)
     - 2.529 (fast_cold)
     - 1.142
   * - 6
     - 12.56 (slow_hot)
     - 3.90 (slow_hot)
     - -14.87 (slow_hot)
     - 14.85 (fast_cold)
     - 2.270 (fast_cold)
     - 1.105
   * - 7
     - 12.94 (slow_hot)
     - 3.78 (slow_hot)
     - -14.67 (slow_hot)
     - 15.33 (fast_cold)
     - 2.095 (fast_cold)
     - 1.072
   * - 8
     - 13.13 (slow_hot)
     - 3.70 (slow_hot)
     - -14.29 (slow_hot)
     - 15.71 (fast_cold)
     - 1.973 (fast_cold)
     - 1.041
   * - 10
     - 13.15 (slow_hot)
     - 3.60 (slow_hot)
     - -13.38 (slow_hot)
     - 16.19 (fast_cold)
     - 1.821 (fast_cold)
     - 0.984
   * - 12
     - 12.89 (slow_hot)
     - 3.53 (slow_hot)
     - -12.55 (slow_hot)
     - 16.09 (slow_hot)
     - 1.740 (fast_cold)
     - 0.932
   * - 16
     - 12.04 (slow_hot)
     - 3.47 (slow_hot)
     - -11.34 (slow_hot)
     - 15.66 (slow_hot)
     - 1.679 (fast_cold)
     - 0.830
   * - 18
     - 11.55 (slow_hot)
     - 3.45 (slow_hot)
     - -10.92 (slow_hot)
     - 15.45 (slow_hot)
     - 1.675 (fast_cold)
     - 0.748
   * - 20
     - 11.06 (slow_hot)
     - 3.44 (slow_hot)
     - -10.58 (slow_hot)
     - 15.25 (slow_hot)
     - 1.681 (fast_cold)
     - 0.664
   * - 30
     - 8.78 (slow_hot)
     - 3.45 (slow_hot)
     - -9.48 (slow_hot)
     - 14.46 (slow_hot)
     - 1.777 (fast_cold)
     - 0.194
   * - 40
     - 6.91 (slow_hot)
     - 3.52 (slow_hot)
     - -8.68 (slow_hot)
     - 13.95 (slow_hot)
     - 1.923 (fast_cold)
     - -0.388

The half-width M2 misses S21 (11.90 dB at slow_hot), NF (4.10 dB at slow_hot) and rejection together over the ten corners, so it has two entries, one for S21 and one for the noise figure. An oversized M2 never reaches K below 1 over the parasitics. K falls from 1.82 at 10 fingers to its least, 1.67, at 18 and rises again to 1.92 at 40, while S21 falls to 6.9 dB, so m2_oversized is planted at 18 fingers, fails no k_min item and stays listed as lna:faults:m2_oversized. On the schematic, the same sweep of the schematic search's sizes (16 fingers committed then) had reached K below 1 at 19 fingers.

The node-x conductance still rises as W2 falls, from 0.98 mS at 10 fingers to 1.14 mS at 5, against the design review's expectation (finding 6), as it did on the schematic.

C1 low
------

On the schematic search's sizes, a C1 at 80 % moved the inter-stage notch above the 6.5 to 8.5 GHz span of the sp bench at fast_cold, so notch_ghz can't be had there. ``beisize sweep lna C1 --from 0.8 --to 1.0 --steps 3`` at b57bec5 with the changes of 5248d60 gave these figures from the run folders of the 0.8 point.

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
