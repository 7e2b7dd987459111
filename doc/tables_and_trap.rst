Device tables and trap equations
================================

The sizing tool takes its device data from its own tables of sg13_lv_nmos and sg13_lv_pmos, and it sizes the image trap from the closed forms of beisize/trap.py. Both are held to ngspice by the tests. This page tells you how to build the tables, what they hold, and what the closed forms give for the published case and for the first cut on SG13G2.

Device tables
-------------

You build the tables with

    beisize tables -j 2

which runs one batch ngspice process for each device and cornerMOSlv corner (mos_tt, mos_ss, mos_ff, mos_sf and mos_fs), so that each corner's models are loaded once. Each process sweeps the bias inside its .control block with one thread and its own run folder under build/tables/runs, and prints a line as each corner finishes. `make tables` runs the same command, and CI rebuilds the tables on every run. On two cores the ten runs take about 130 s (`taskset -c 0,1 make tables JOBS=2`).

The swept device has W = 100 um in 20 fingers of 5 um and is stored per um of width. A wide device is used because the model adds about 2 fF of gate capacitance to every instance whatever its finger count, which on a 10 um device would read 0.2 fF/um high. Every length in the grid is a separate instance in the same circuit, so one AC run serves all of them.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - VGS
     - 0 to 1.2 V in 25 mV
   * - VDS
     - 0 to 0.4 V in 50 mV, then 0.5 to 1.2 V in 100 mV
   * - VSB
     - 0, 0.2, 0.4, 0.6 and 0.8 V
   * - L
     - 0.13, 0.18, 0.25, 0.35, 0.5 and 1.0 um
   * - temperature
     - -40, 27 and 85 C

For sg13_lv_pmos the bias axes are magnitudes, and every figure is stored with the sign it would have on an nmos, so the pmos current is positive.

Each point is an `ac lin 1 100meg 100meg` run with two copies of the device at the same DC bias, one with 1 V of AC on its gate and one with 1 V on its drain.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - id
     - channel current of the operating point, A/um
   * - gm
     - real part of the drain current, gate driven, S/um
   * - cgg
     - imaginary part of the gate current over omega, gate driven, F/um
   * - cdg
     - imaginary part of the drain current over omega, gate driven, F/um
   * - gds
     - real part of the drain current, drain driven, S/um
   * - cgd
     - imaginary part of the gate current over omega, drain driven, F/um
   * - gm_id, ft
     - worked out at lookup as gm/id and gm/(2 pi cgg)

Cgg is never taken from the model's operating-point output, which leaves out the overlap capacitances. At VGS = 0.55 V, VDS = 0.6 V and L = 0.13 um (tt, 27 C) the table gives 1.191 fF/um where the operating point reports 0.338 fF/um, 3.5 times low, and the overlaps make up the 0.853 fF/um between them. These figures are printed by `pytest -s tests/test_tables.py -k overlaps`. An earlier first cut that took the operating-point value resonated at 4.4 GHz (design review, finding 1).

Table files
~~~~~~~~~~~

Each table is a numpy .npz archive, build/tables/DEVICE_CORNER.npz (for example build/tables/sg13_lv_nmos_tt.npz).

.. list-table::
   :header-rows: 1

   * - Array
     - Contents
   * - header
     - JSON text with format (1), kit, device, corner (tt), section (mos_tt), width_um, fingers, ac_frequency_hz and the command that made it
   * - vgs, vds, vsb
     - bias axes in V
   * - l
     - length axis in um
   * - temp
     - temperature axis in C
   * - id, gm, gds, cgg, cgd, cdg
     - figures per um of width, indexed (vgs, vds, vsb, l, temp)

You read a table from Python:

.. code-block:: python

   from beisize import tables

   table = tables.load("sg13_lv_nmos", "tt")
   vgs = table.vgs_for(22e-6, vds=0.6, vsb=0.0, l=0.13, temp=27)
   cgg = table.lookup("cgg", vgs, 0.6, 0.0, 0.13, 27)

`lookup` interpolates linearly on the grid. A point outside any axis raises `TableRangeError`, which names the axis and its range, and a missing table file tells you to run `beisize tables`. The ngspice output is refused whole if any row is garbled or not finite, or if the closing count is missing or wrong, so a cut-short run never becomes a table.

Linear interpolation is least accurate in weak inversion and at small VDS in triode. The table tests compare with ngspice at a grid node, and the first-cut tests at the bias of M1 and M2, which lies between the nodes in strong inversion. A design that sits between the nodes in weak inversion or triode should be checked with a direct run.

Trap closed forms
-----------------

With Cin2 the capacitance seen into node x, the ratio from t to x is

    A_v(s) = (1 + s^2 L1 C1) / (1 + s^2 L1 (C1 + Cin2))

with its zero at f_image = 1 / (2 pi sqrt(L1 C1)) and its pole at f_RF = f_image / sqrt(1 + Cin2/C1).

.. list-table::
   :header-rows: 1

   * - Function in beisize/trap.py
     - Gives
   * - `av_exact`
     - the ratio above
   * - `av_published`
     - equation (1) of the published letter as printed, which equals `av_exact` divided by C1/(C1 + Cin2) at every frequency
   * - `av_driven`
     - Vx over the open-circuit voltage at y behind a source impedance, with a series resistance in L1 and a conductance at x
   * - `image_frequency`, `rf_frequency`, `size_for`
     - the zero and the pole, and C1 and L1 for two given frequencies
   * - `m2_input_impedance`, `m2_input_conductance`, `conductance_limit`
     - Z_in = r_g2 - g_m2/(w^2 C_gs2 C_bs) + (1/(j w))(1/C_gs2 + 1/C_bs), the real part of 1/Z_in, and its limit -g_m2 C_gs2 C_bs/(C_gs2 + C_bs)^2
   * - `notch`, `peak`, `zero_and_pole`
     - the least and the greatest point of a linear sweep, refined by a parabola, and the notch of a transfer with the peak below it

M1 drives node y as a current source, so the selectivity of the trap in the LNA is that of `av_driven` with the real impedance at y, not that of the ratio from y to x (design review, finding 9).

Published case
--------------

`beisize trap --published` recomputes the case of "Design of low-voltage CMOS low-noise amplifier with image-rejection function" (Wei, Wu and Jou), section Circuit design, and prints where its numbers can't be rebuilt. `make published` runs it on the tables in build/tables and keeps the output in build/trap_published.txt. The figures below were printed by that command.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - f_RF, f_image
     - 5.9 GHz, 7.3 GHz
   * - Cin2
     - 7 fF
   * - C1
     - 13.186 fF
   * - L1
     - 36.049 nH
   * - C1/(C1 + Cin2), missing from equation (1)
     - 0.6532 (-3.70 dB)
   * - largest L within the generator's limits
     - 21.75 nH (n = 5, w = s = 2 um, din = 344 um)
   * - 36 nH spiral of highest self-resonance in the model
     - n = 11, w = s = 2 um, din = 146.6 um
   * - its self-resonance
     - 7.766 GHz
   * - its plate capacitance at each end
     - 22.26 fF
   * - notch of that spiral with C1
     - 5.307 GHz

The spiral model holds no capacitance between neighbouring turns, so 7.77 GHz is an upper bound of the self-resonance and lies only 6 % above the image. Each end plate alone is 3.2 times the published Cin2, and with C1 the trap notches at 5.31 GHz. These can therefore not be the values of the built chip. The circuit figure and the filter figure are not in the text copy, so the topology is rebuilt from the text and equations (1) to (3).

First cut on SG13G2
-------------------

The same command then sizes the trap for the two published frequencies from the mos_tt table at 27 C. M2 carries 4.4 mA with its gate at vdd, so VDS2 = VGS2 and its source sits at vdd - VGS2. M1 carries the same current with its drain at vdd - VGS2. The Miller part of Cin2 is taken with a second-stage gain of gm2 (ro2 || 100 ohm), because the drain load of M2 is not sized yet, and Cbs in series with Cgs2 is left out. The figures below were printed by `beisize trap --published --tables build/tables`.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - M2
     - 150 um, L = 0.13 um
   * - VGS2
     - 0.6643 V
   * - gm2
     - 39.19 mS
   * - Cgg2, Cgd2
     - 186.5 fF, 62.7 fF
   * - second-stage gain
     - 3.194
   * - Cin2
     - 386.6 fF
   * - C1
     - 728.3 fF
   * - L1
     - 0.6527 nH (n = 1, w = 10 um, s = 3 um, din = 250.68 um), Q of 9.11 at 5.9 GHz
   * - M1
     - 200 um, VDS1 = 0.5357 V, VGS1 = 0.5873 V
   * - ro of M1
     - 387.6 ohm
   * - rejection of the trap alone, ideal source
     - 25.30 dB
   * - rejection of the trap alone, from ro of M1
     - 6.56 dB

The Miller part makes Cin2 larger than the 150 to 300 fF that the plan expected, so L1 falls below its planned 0.8 to 1.6 nH, and the trap alone gives only 6.6 dB when driven from ro of M1 (the L2 branch left out). The input and output matches must therefore give most of the 15 dB rejection row, which is the work of the LNA schematic and the optimiser. The LNA's own first cut (doc/lna.rst) takes Cin2 from an .ac run of M2 with its real Cbs and output load instead, which gives 237.9 fF, and its trap alone from node y gives 11.2 to 19.5 dB over the corners.

Tests
-----

.. list-table::
   :header-rows: 1

   * - Test
     - Holds
   * - tests/test_tables.py
     - gm, Cgg and ID of each device at one bias point against separate .ac and .op runs within 5 %, fT against the unity |h21| of an .ac sweep, lookups just outside each axis, the VGS inverse, and a missing library, a garbled or cut-short output and the kit name nokit, which must fail
   * - tests/test_trap.py
     - every ratio, the zero, the pole and Z_in of M2 against ngspice .ac runs of the same ideal network on both sides of the zero and the pole, the picks with two candidates in both orders, and the published C1 and L1 against a hand calculation
   * - tests/test_first_cut.py
     - VGS2, Cgg2, Cgd2, Cin2 and ro of M1 against ngspice runs of the fingered devices at their bias, and the printed published case
