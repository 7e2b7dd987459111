Planted faults
==============

The LNA's faults are planted by signoff in a copy of the project. The size faults are patches in tests/faults/ to beisize/sizes.py, the code that reads design/lna_sizes.toml for both the schematic and the layout generator, and never to the sizes file itself, because every search rewrites that file and the patch would no longer apply. The fault's build, `make lna-rendered`, renders the schematic anew, netlists it, draws the layout and extracts it, so the fault is in every view. The layout short is a patch to the layout generator, and ls_short_both is a patch to beisize/netlist.py's pin table, which the schematic and the layout generator both read. The crossings configuration holds no faults.

signoff judges the extraction without the feeds' inductance, and the sizes are searched over the extraction with it, so signoff's s21_db and rejection_db are open as 'tool:' rows (the extraction page). A fault aimed at a row that signoff can't judge is therefore given as a command, `make check-feeds`, which runs `beisize judge` on the inductive extraction of the faulted copy, and it is caught when that command fails and prints the missed row. The others are caught by signoff's own items.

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
     - s21_db 11.91 dB at ss_bcs, beside NF
   * - m2_half_width_noise
     - m2_half_width.patch
     - the same patch
     - nf_db, by beisize judge
     - nf_db 4.05 dB at slow_hot
   * - c1_low
     - lna_c1_low.patch
     - C1 read at 80 % of its capacitance, on the MIM grid
     - rejection_db, by beisize judge
     - rejection_db 4.65 dB at tt_bcs
   * - m2_oversized
     - m2_oversized.patch
     - M2 read with 40 fingers, where the W2 sweep shows the least K
     - k_min
     - not caught, listed as lna:faults:m2_oversized
   * - ls_short_both
     - ls_short_both.patch
     - s1 joined to vss in both views, which shorts Ls and puts the source of M1 on vss
     - s11_db
     - s11_db -3.21 dB at slow_hot
   * - ls_short_layout
     - ls_short_layout.patch
     - a TopMetal2 strip from Ls's s1 lead to its vss lead, drawn below the corridors and outside the IND marker
     - lvs
     - lvs: the source of M1 on vss and Ls missing from the layout

The last column comes from `signoff run signoff/lna.toml` on the sizes of the seed-6 search, with L1 and Ld 235 um apart and the spirals' mutual inductance in the inductive extraction. beisize judge runs all nine corners of both configurations, so its figures may come from a crossing. A fault that fails no row stays in as a listed miss in signoff/pending, with the sweep as its record.

W2 sweep
--------

The faults on M2 are aimed by a sweep of M2 from 0.5 to 4 times its fingers at the three locked corners, every other size kept, over the parasitics of the inductive extraction, which `beisize judge` holds. You rerun it with

.. code-block:: sh

   make sweep-w2

which runs ``beisize sweep lna M2 --from 0.5 --to 4 --steps 57 --work build/sweep_w2 --parasitics build/lna/lna_extracted_inductive.spice --record doc/sweep_w2.rst``. With 10 fingers this is every count from 5 to 40. The record page (M2 sweep) holds the worst figure of every binding row and the least node-x conductance at each count. `make optimise` runs the sweep again after the search, and when the committed finger count or the count of least K moves, you change the counts named in m2_half_width.patch and m2_oversized.patch to match.

The counts below are taken from that record, made on the sizes of the seed-6 search (worst corner in parentheses).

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
     - 12.07 (slow_hot)
     - 4.02 (slow_hot)
     - -17.08 (fast_cold)
     - 16.00 (fast_cold)
     - 1.950 (fast_cold)
     - 1.513
   * - 6
     - 12.67 (slow_hot)
     - 3.85 (slow_hot)
     - -17.21 (slow_hot)
     - 16.46 (slow_hot)
     - 1.843 (fast_cold)
     - 1.481
   * - 7
     - 13.00 (slow_hot)
     - 3.74 (slow_hot)
     - -16.20 (slow_hot)
     - 16.45 (slow_hot)
     - 1.769 (fast_cold)
     - 1.451
   * - 8
     - 13.14 (slow_hot)
     - 3.66 (slow_hot)
     - -15.26 (slow_hot)
     - 16.40 (slow_hot)
     - 1.714 (fast_cold)
     - 1.424
   * - 10
     - 13.10 (slow_hot)
     - 3.55 (slow_hot)
     - -13.74 (slow_hot)
     - 16.22 (slow_hot)
     - 1.636 (fast_cold)
     - 1.374
   * - 12
     - 12.80 (slow_hot)
     - 3.48 (slow_hot)
     - -12.66 (slow_hot)
     - 15.99 (slow_hot)
     - 1.584 (fast_cold)
     - 1.329
   * - 16
     - 11.90 (slow_hot)
     - 3.42 (slow_hot)
     - -10.39 (slow_hot)
     - 15.50 (slow_hot)
     - 1.516 (fast_cold)
     - 1.247
   * - 20
     - 10.91 (slow_hot)
     - 3.39 (slow_hot)
     - -9.18 (slow_hot)
     - 15.05 (slow_hot)
     - 1.475 (fast_cold)
     - 1.171
   * - 30
     - 8.61 (slow_hot)
     - 3.40 (slow_hot)
     - -7.81 (slow_hot)
     - 14.24 (slow_hot)
     - 1.420 (fast_cold)
     - 0.857
   * - 40
     - 6.74 (slow_hot)
     - 3.46 (slow_hot)
     - -7.23 (slow_hot)
     - 13.74 (slow_hot)
     - 1.397 (fast_cold)
     - 0.403

The half-width M2 misses S21 (11.91 dB at ss_bcs) and NF (4.05 dB at slow_hot) together, so it has two entries, one for S21 and one for the noise figure. An oversized M2 never reaches K below 1 over the parasitics. K falls from 1.64 at 10 fingers to 1.40 at 40, while S21 falls to 6.7 dB, so m2_oversized fails no row and stays listed as lna:faults:m2_oversized. On the schematic, the same sweep of the schematic search's sizes (16 fingers committed then) had reached K below 1 at 19 fingers.

The node-x conductance still rises as W2 falls, from 1.37 mS at 10 fingers to 1.51 mS at 5, against the design review's expectation (finding 6), as it did on the schematic.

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
