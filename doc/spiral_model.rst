Spiral inductor model
=====================

Every spiral of the project is a symmetric octagon on TopMetal2 with a TopMetal1 bridge at each crossing of two turns, drawn to the convention of the spiral geometry page (doc/spiral_geometry.rst). Its model is a lumped network that is written once in Python (beisize/spiral.py) and once as a SPICE subcircuit (models/spiral.lib). Both take the same five sizes and compute the same element values, and the tests hold one to the other.

Network
-------

The series branch from la to lb holds the coil inductance, the DC resistance of both metals, two skin-effect ladders and the resistance of the TopVia2 arrays. Half of the plate capacitance to the substrate sits at each end, and the bridge crossings form a capacitor across the winding. All lengths come from beisize.geometry, the same class that the layout generator draws from.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Element
     - Value
   * - L
     - Modified Wheeler for an octagon (K1 = 2.25, K2 = 3.55) from n, the mean diameter and the fill ratio, plus the two leads as drawn, 2 (L_self - M), with Grover's self inductance of a flat strip of length margin and Grover's mutual inductance of two parallel strips w + s apart. The jogs and bridges add no term, because they replace the straight runs that Wheeler already counts.
   * - Rdc
     - Sheet resistance times squares, with the winding, jogs and leads on TopMetal2 and the bridges on TopMetal1, from via centre to via centre
   * - vias
     - 2 (n - 1) RPV / N in series, with RPV = 1.1 ohm a TopVia2 from the VIA statement of the kit's ITF and N the cuts of one landing (25 at w = 10 um). It has no skin ladder.
   * - skin effect
     - Rdc times F = (t/delta) / (1 - exp(-t/delta)), with delta from the resistivity RPSQ x THICKNESS of each metal, realised as a ladder (below)
   * - C to sub
     - Plate formula over the oxide stack for the TopMetal2 area and the TopMetal1 area of the bridges, half at la and half at lb
   * - C across
     - n - 1 crossings of w x w over the TopMetal1 to TopMetal2 gap, one a bridge, between la and lb

All stack figures come from the kit's sg13g2_typ.itf when the model runs, never from constants. The ITF lists its layers from the top down. The dielectrics are stacked from the substrate up, so the substrate is the bottom of the last one listed. A conductor adds no height. It sits on the top of the dielectric listed below it, so TopMetal2 (3 um) fills both 1.5 um oxTopMetal2 layers. Each permittivity is the series value of the layers between the two heights.

.. list-table::
   :header-rows: 1

   * - Figure from the ITF
     - Value
   * - TopMetal2 bottom over the substrate
     - 11.63 um, effective permittivity 4.177
   * - TopMetal1 bottom over the substrate
     - 6.83 um, effective permittivity 4.233
   * - TopMetal1 top to TopMetal2 bottom
     - 2.8 um, permittivity 4.1
   * - sheet resistance and thickness
     - TopMetal2 0.011 ohm/sq and 3 um, TopMetal1 0.018 ohm/sq and 2 um
   * - TopVia2
     - 1.1 ohm a cut

A missing ITF, a missing TopMetal1, TopMetal2 or TopVia2, or a line that cannot be read stops the model with an error that names the file and line.

Skin-effect ladder
------------------

F depends on frequency only through x = f/f0, where f0 = rho/(pi mu0 t^2) is the frequency at which the skin depth equals the thickness (0.93 GHz for TopMetal2, 2.28 GHz for TopMetal1). One normalised ladder therefore serves both metals and every geometry. It is Rdc in series with three sections, each a resistor a_k Rdc in parallel with an inductor b_k Rdc/(2 pi f0), and it contains ideal R and L only, so it runs in .ac and .tran.

.. list-table::
   :header-rows: 1

   * - Section
     - a_k (x Rdc)
     - b_k (x Rdc/(2 pi f0))
     - Corner x
   * - 1
     - 0.2933583
     - 2.286579
     - 0.128
   * - 2
     - 0.6926028
     - 0.4458581
     - 1.55
   * - 3
     - 3.570743
     - 0.2777813
     - 12.9

fit_ladder() made these constants. It keeps the real part within 4.5 % of F for x from 0.1 to 25, which covers TopMetal2 from 0.1 to 20 GHz, and within that bound it takes the least total inductance. Running `python3 -m pytest tests/test_spiral.py -s` prints the ladder against Rdc F for the 3-turn reference spiral (w = 8 um, s = 3 um, din = 80 um) in the ngspice run:

.. list-table::
   :header-rows: 1

   * - Frequency
     - Ladder
     - Rdc F
     - Error
   * - 0.1 GHz
     - 2.066 ohm
     - 2.147 ohm
     - -3.8 %
   * - 1 GHz
     - 2.714 ohm
     - 2.820 ohm
     - -3.8 %
   * - 5.9 GHz
     - 4.427 ohm
     - 4.573 ohm
     - -3.2 %
   * - 20 GHz
     - 7.475 ohm
     - 7.582 ohm
     - -1.4 %

Over the whole fitted span the ladder stays between -4.5 % and +2.2 % of F.

Note that no passive network can follow F without its inductance falling as its resistance rises. The ladder holds 3.0 Rdc/(2 pi f0) at DC and 0.25 at 5.9 GHz, which for a 1.25 nH spiral is about half its L. The coil inductor is therefore set so that the total inductance equals the formula L at 5.9 GHz, and you will see a larger L at low frequency. `python3 -m pytest tests/test_spiral.py -k ladder_keeps -s` prints the series inductance of the trap's L1 (n = 2, w = 10 um, s = 3 um, din = 140 um, formula L 1.2359 nH):

.. list-table::
   :header-rows: 1

   * - Frequency
     - 0.1 GHz
     - 1 GHz
     - 5.9 GHz
     - 20 GHz
   * - L
     - 1.614 nH
     - 1.311 nH
     - 1.2359 nH
     - 1.200 nH
   * - against the formula
     - +31 %
     - +6.1 %
     - 0
     - -2.9 %

A test asks for 5 % at 0.1 and 1 GHz and fails, and it stays in signoff/pending as the listed miss beisize:miss:spiral_ladder_inductance.

The step response of the ladder has a tail with a time constant of about 1.3 ns from its first section, so allow 20 ns for a spiral to settle in a transient run.

Temperature
-----------

The kit gives no temperature coefficient for its metals. The model assumes tc1 = 0.004 /K (aluminium) with tnom = 27 C on every resistor, and its inductors do not move. The ladder then behaves as if the resistivity had changed, so the skin depth grows with temperature. The DC resistance changes by exactly +23.2 % at 85 C and -26.8 % at -40 C, and the resistance at 5.9 GHz by less:

.. list-table::
   :header-rows: 1

   * - Temperature
     - Rdc
     - R at 5.9 GHz, ladder
     - R at 5.9 GHz, Rdc F
   * - 85 C
     - +23.2 %
     - +13.6 %
     - +14.5 %
   * - -40 C
     - -26.8 %
     - -15.8 %
     - -17.7 %

Both columns come from `python3 -m pytest tests/test_spiral.py -k temperature -s` on the reference spiral, the ladder from its ngspice run and Rdc F from resistance_exact().

Geometry limits
---------------

Spiral.check() refuses a geometry past any of these limits, and every model function calls it. The drawing adds the kit's rules and the room for the crossings, as the spiral geometry page describes.

.. list-table::
   :header-rows: 1

   * - Size
     - Limit
   * - turns
     - whole number, 1 to 5
   * - width
     - 2 um (TopMetal2 WMIN of the ITF) to 30 um
   * - spacing
     - 2 um (TopMetal2 SMIN of the ITF) to 30 um
   * - inner diameter
     - at least 5 widths and at least 20 um
   * - marker
     - dout + 2 margin at most 400 um, the largest GatPoly:nofill of the kit
   * - margin
     - at least 2 um, the TopMetal2 minimum space

Using the model
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Call
     - Returns
   * - Spiral(turns, width, spacing, inner_diameter, margin=10.0)
     - the geometry class of beisize.geometry, in um, with outer_diameter, tm2_length, tm1_length, bridges, vias_per_landing, crossing_area and check()
   * - inductance(spiral)
     - formula L in H
   * - network(spiral)
     - element values at 27 C
   * - impedance(spiral, freq, temp=27)
     - Z between la and lb with sub grounded, of the same network as the subcircuit
   * - impedance_exact(spiral, freq, temp=27)
     - the same with Rdc F and the formula L in place of the ladder
   * - describe(spiral, temp=27)
     - L, Rdc with its via part, R and Q at 5.9 GHz, the bridges and vias, the capacitances and a self-resonance estimate with la and lb floating
   * - design(inductance, width, spacing, margin=10.0)
     - the spiral with the fewest turns whose formula L is within 0.1 % of the wanted value, its inner diameter on a 0.01 um grid from the least that the generator can draw

design() raises ValueError when no geometry inside the limits reaches the wanted L, and it names the range that the width and spacing allow. `beisize spiral --inductance 1.25 --width 8 --spacing 3` prints describe() of the result, and `--width 10` gives the second row:

.. list-table::
   :header-rows: 1

   * - Width
     - Geometry
     - L
     - Rdc
     - R at 5.9 GHz
     - C per end
     - C across
     - Q at 5.9 GHz
   * - 8 um
     - 2 turns, din 138.37 um, dout 176.37 um
     - 1.2500 nH
     - 1.633 ohm
     - 4.189 ohm
     - 13.9 fF
     - 0.83 fF
     - 11.1
   * - 10 um
     - 2 turns, din 141.77 um, dout 187.77 um
     - 1.2500 nH
     - 1.344 ohm
     - 3.485 ohm
     - 18.2 fF
     - 1.30 fF
     - 13.3

L1 on the symmetric shape
-------------------------

The trap's L1 moved from the one-strip spiral with a TopMetal1 underpass to the symmetric shape. Its Q changed by about 2 %, as the table shows.

.. list-table::
   :header-rows: 1

   * - Shape
     - Geometry
     - L
     - Rdc
     - Q at 5.9 GHz
     - Q at 7.3 GHz
   * - one strip with underpass
     - n = 2, w = 10 um, s = 3 um, din = 140.37 um
     - 1.2500 nH
     - 1.261 ohm
     - 13.57
     - 15.43
   * - symmetric, one bridge
     - n = 2, w = 10 um, s = 3 um, din = 141.77 um
     - 1.2500 nH
     - 1.344 ohm
     - 13.30
     - 15.15

The symmetric row comes from `beisize spiral --turns 2 --width 10 --spacing 3 --inner-diameter 141.77 --q-at 5.9 --q-at 7.3`. The one-strip row comes from the model of commit 7040763, with its Q at 5.9 GHz printed by `beisize spiral --turns 2 --width 10 --spacing 3 --inner-diameter 140.37` and the Q at 7.3 GHz by `python3 -c "import math; from beisize import spiral as m; s = m.Spiral(2, 10, 3, 140.37); print(2 * math.pi * 7.3e9 * m.inductance(s) / float(m.resistance_exact(s, 7.3e9)))"` in a copy of that commit. Both use Q = 2 pi f L / R(f) with the skin factor. The new shape has two TopVia2 arrays of 25 cuts (0.088 ohm) and about 35 um of TopMetal1 in place of the underpass, and its leads cancel part of each other, so the same 1.25 nH needs 1.4 um more inner diameter.

SPICE subcircuit
----------------

You include models/spiral.lib and place the subcircuit under the kit's device name inductor2, with its sizes in metres as the kit's device carries them, for example `XL1 t x vss inductor2 w=10e-6 s=3e-6 d=141.77e-6 nr_r=2`. The pins are la, lb and sub. The kit gives no model for inductor2, so signoff takes this one from spice.include. Add `margin=` where the margin is not 10 um, and `plates=0` where an extraction holds the plate capacitance to the substrate as its own capacitors, as beisize extract does. It needs no kit models. Repeat an instance rather than giving it m=. The library is generated from the ITF and the ladder constants, so you change beisize/spiral.py and then run `python3 -m beisize.spiral` to write it again. A test fails while the committed library differs from the generated text.

.. list-table::
   :header-rows: 1

   * - Port or parameter
     - Meaning
   * - la
     - left lead of the outer turn
   * - lb
     - right lead of the outer turn
   * - sub
     - substrate under the spiral
   * - nt, w, s, din, margin
     - turns, width, spacing, inner diameter and margin in um (defaults 3, 8, 3, 80, 10)
