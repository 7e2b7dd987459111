Spiral geometry
===============

Every spiral of the project is a symmetric regular octagon in the kit's own topology, with its flats on x and y. Each turn is a ring of TopMetal2 (134/0) split into a left and a right half. Where two turns cross, one path stays on TopMetal2 and the other drops to a short TopMetal1 (126/0) bridge through TopVia2 (133/0). The IND marker (27/0) is a square around the octagon. One geometry class, ``beisize.geometry.Spiral``, holds the sizes and every derived length. The layout generator (beisize/layout/spiral.py), the model (beisize/spiral.py) and the trace check (beisize/checks/spirals.py) all take their numbers from it, so you change the sizes and never one of the three alone.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Size
     - Meaning, in um
   * - n
     - whole turns, 1 to 5
   * - w
     - TopMetal2 strip width, also the width of the leads, the jogs and the bridges
   * - s
     - edge-to-edge spacing between adjacent turns, and the gap between the two leads
   * - din
     - inner diameter across the flats, between the inner edges of the innermost turn
   * - dout
     - din + 2 n w + 2 (n - 1) s, across the flats at the outer edges
   * - margin
     - gap from the outer flat to the marker edge, 10 by default

Drawing
-------

Turn k (k = 0 is the outermost) has its outer flat at dout/2 - k (w + s) from the centre. Turns k and k + 1 cross on the top flat for even k and on the bottom flat for odd k, so the crossings alternate and the innermost turn closes on the side without one. At each crossing the left half of turn k runs down a 45 degree TopMetal2 jog into the right half of turn k + 1. The left half of turn k + 1 ends square, drops through a TopVia2 array to a TopMetal1 bridge that passes under the jog, and rises through a second array onto the right half of turn k, which also ends square. Each via array fills a w by w landing at the end of its half. The square ends keep every TopMetal2 corner at 90 degrees or more, because the kit's DRC deck refuses acute corners.

The leads LA (left) and LB (right) leave turn 0 on the bottom flat, s apart, and run straight down for margin to the marker edge, where the IND pins and the LA and LB texts sit. Outside the marker each lead goes on for one width as a TopMetal2 port stub, which the cell above connects to. LA lies left of LB because the kit's deck numbers the inductor terminals from left to right and its inductor2 symbol has LA first.

With n turns the TopMetal2 falls into n separate pieces and there are n - 1 bridges. This is what lets the kit's LVS deck read the spiral truly. It counts the TopMetal2 pieces inside the marker as turns, takes w and s as the least TopMetal2 width and gap, and takes d as the outer diameter less 2 (n - 1) s + 2 n w, which is din.

Diagonal strips and gaps are drawn on the kit's 5 nm grid, rounded up, so that no diagonal is narrower or closer than the flats, which carry the exact w and s. The crossing needs room on the flat of the inner turn. Its half extent is about 1.7 w + 0.9 s, and the flat of the innermost turn is about 0.21 din long on each side, so n of 2 or more takes din of roughly 8.2 w + 4.4 s or more. ``beisize.geometry.inner_diameter_min()`` gives the exact limit, ``Spiral.check()`` refuses a spiral below it, and ``beisize size`` and the model's inverse start their search there.

Lengths for the model
---------------------

The model counts centre lines. Turn k contributes the octagon perimeter 16 tan(22.5 deg) c_k, where c_k = dout/2 - w/2 - k (w + s). The gap between the leads removes s from turn 0, and the two leads add margin each. At each crossing the two straight runs of length w + s are replaced by two diagonals of (w + s) sqrt 2, one on TopMetal2 and one on TopMetal1. The bridge also runs on TopMetal1 along both of its turns, from each via array's centre to the crossing, for w/sqrt 2 + s (sqrt 2 - 1) on each side.

.. list-table::
   :header-rows: 1

   * - Figure
     - Formula
   * - TopMetal1 length of one bridge
     - 2 (w/sqrt 2 + s (sqrt 2 - 1)) + (w + s) sqrt 2
   * - TopMetal2 length
     - sum of the n perimeters + 2 margin - s - (n - 1) (2 (w + s) - (w + s) sqrt 2 + 2 (w/sqrt 2 + s (sqrt 2 - 1)))
   * - TopVia2 cuts at each end of a bridge
     - the square array on a w by w landing at the kit's TV2.a, TV2.b and enclosure, 25 for w = 10 um
   * - crossing area of one bridge
     - w x w, the bridge under its jog
