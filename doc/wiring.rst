Wiring resistance of the tank core
==================================

The tank nets of ``tank_core`` carry the RF current of several picofarads, so
every ohm in series with the MIM plates or the varactor gates turns into
parallel loss of (wC)^2 R per half. At 3.6 GHz 0.15 ohm in series with the
1.16 pF of MIM gives 0.1 mS and 0.2 ohm with the 2.0 pF of varactor at the
60 MHz setting gives 0.4 mS, which is the wiring's share of the core's 3 mS per
half. The first drawn core had 6.4 ohm to the MIM plates, 12 to 14 ohm to the
varactor gates and 33 ohm to the pair's gates.

How the core is drawn
---------------------

Each tank net has one plate of TopMetal1 with one of TopMetal2 above it,
joined by TopVia2 over their whole overlap, and the port sits on TopMetal2 at
the top edge of the MIM column. The plates of a half are 26 um wide and run
from the pair row at the bottom, over the MIM column, to the top of the
varactor bank, so no tank current leaves the thick metals before it is above
the devices it feeds.

- The MIM column of each half (two 26 x 13.5 um units) sits directly above
  the pair row, with its top plate under the tank plates. The bottom plates of
  C1 and C2 share one Metal5 plate, so the current between the halves crosses
  the axis there.
- The varactor bank has six rows of 41 fingers of 5 x 0.2 um per half. Six
  rows keep a half's bank 24 um wide, inside the 26 um tank plate. Between and
  beside the rows lie seven gate bands of Metal1 to Metal4, which strap every
  finger at both ends and climb to a Metal5 plate through arrays of Via1 to
  Via4 along their whole length. TopVia1 joins that plate to the tank plate.
  Sources and drains sit on Metal3 and Metal4 sheets over the rows, which run
  to p-tap columns at both ends of each row, the inner one shared by the two
  halves.
- Each active unit of the pair carries a Metal4 strip on its gate net that
  joins the gate pads at both finger ends, the drains of the other device and
  that net's Metal5 bus. The bus of each net runs the whole row and reaches
  the tank plate through TopVia1 along its own half.

Every level change on a tank net is an array of single cuts. Magic reads a via
box back from the GDS as one contact with a single node at its centre, so one
large TopVia1 box over the bank squeezed the whole bank's current through one
point, and the varactors read 0.15 ohm on one half and 0.22 ohm on the other.
Poly bars join the gate heads of every device, so the extraction sees one gate
node per varactor row and per pair unit. The metal straps carry the current
either way, but on the earlier bank of 128 fingers per half the bars cut the
extracted network from about 10,000 resistors to 1,700 and one corner of the
``resonance`` bench, extraction included, from 2 min 15 s to 31 s. The bank of
246 fingers extracts to 1,825 resistors.

Measured resistance
-------------------

The hand figures take the sheet and via values of the kit's process
specification ("SG13G2 Process Specification", section 2.13 "Resistances, Line
Width Deltas, Temperature Coefficients" and section 2.14 "Contact & Via
Resistances"): TopMetal2 11 mohm/sq, TopMetal1 18 mohm/sq, Metal2 to Metal5
88 mohm/sq, TopVia2 1.1 ohm, TopVia1 2.2 ohm, Via1 to Via4 9 ohm and 15 ohm
for a contact on gate poly. The layout script's comments give each sum term by
term. The extracted figures come from the RC extraction that signoff
simulates, solved as a resistor network with the port as one node and the
group's terminals shorted as the other.

.. code-block:: sh

   make netlists layout
   signoff extract signoff/core.toml tank_core
   python3 tools/wiring_resistance.py build/extracted/tank_core.spice

Both halves read the same to 0.5 %. The table gives tankp.

.. list-table::
   :header-rows: 1

   * - Path
     - Hand
     - Extracted
     - Budget
   * - port to both MIM top plates
     - 0.0095 ohm
     - 0.0096 ohm
     - 0.15 ohm
   * - port to the farther MIM unit alone
     -
     - 0.015 ohm
     -
   * - port to all 246 varactor gates
     - 0.07 ohm
     - 0.073 ohm
     - 0.2 ohm
   * - port to the gates of the farthest varactor row
     -
     - 0.30 ohm
     -
   * - port to all 24 gates of the pair on this net
     - 0.9 ohm
     - 0.90 ohm
     - a few ohm
   * - port to the farthest pair unit
     - 9.9 ohm
     - 9.6 ohm
     -
   * - MIM bottom plates, C1 to C2 (vss)
     - 0.06 ohm
     - 0.077 ohm
     -
   * - varactor channels, half to half (vtune)
     - 0.06 ohm
     - 0.058 ohm
     -

The gate contacts set the floor. 492 of them per half give 0.030 ohm to the
varactors, about 40 % of the total, and a pair unit's four contacts and four
Via1 cuts give 6 of its 9.6 ohm, so no wider metal brings a single unit down
to a few ohm. For the loss only the figure to all terminals together counts.

The two return paths close the differential current between the halves and add
to it: half of each lies in series with each half. With 1.16 pF of MIM and
2.0 pF of varactor at the setting the wiring costs about 0.03 mS per half at the
MIM and 0.21 mS at the varactors, 0.25 mS against its 0.7 mS. The pair's gates
hold a fraction of a picofarad, so their 0.9 ohm costs a few hundredths of a
millisiemens.

These are typical sheet values. Magic's extracted resistors carry no
temperature coefficient, while the kit gives 3,500 ppm/K for Metal1 to Metal5
and 3,700 and 3,800 ppm/K for TopMetal1 and TopMetal2 (section 2.13), so at
85 C the wiring reads about 20 % higher and at -40 C about 23 % lower.
