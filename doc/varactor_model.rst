Varactor model of the tank core
===============================

The core's varactor bank has 246 fingers of 5 x 0.2 um per half, drawn as six
rows of 41 in one isolated p-well on ``vtune``. Every bench of the core and of
the stage simulates these fingers from the RC-extracted layout on the kit's RF
model (``rfmode=1``), each row merged into one instance with ``m=41``, and with
the outer gate fringe that this model leaves to the extraction put back as
plain capacitors. One netlist writer does all three in one place. The
``resonance`` bench, which holds the locked row core_f0_top, now goes through
it too, so the top of the tuning range is judged on the same varactor as every
other row. Before, it ran on the kit's default model, and the two models put
the core's resonance at V_tune = 5 % of VDD 250 MHz apart at tt (3.926 GHz on
the default model, 4.176 GHz on the RF model).

The outer fringe
----------------

The kit's PSP cards give a MOS gate an outer fringe capacitance to its source
and drain, 2e-16 F per um of width at each gate edge (``cfrw``). The default
card keeps it on every device. On an extracted device (``pre_layout=0``) the RF
card cuts it to 1e-18 and expects the extraction to hold the rest. The RF card
also widens the charge width by 0.48 um (``dwq``), which adds intrinsic
capacitance at every bias, so the two models differ by more than the fringe.

We measured one finger (w = 5 um, l = 0.2 um, drain, source and well tied, tt,
27 C, 100 MHz) at ``pre_layout=0``. The third column is the RF card with the
default card's ``cfrw`` put in by hand, and a fourth run of the default card
with ``cfrw`` at 1e-18 read 3.698 fF at 0.06 V.

.. list-table:: Gate capacitance of one finger in fF
   :header-rows: 1

   * - V_tune (gate to well)
     - Default model
     - RF model
     - RF model with the default fringe
   * - 0.06 V
     - 5.684
     - 4.267
     - 6.444
   * - 0.3 V
     - 6.330
     - 5.116
     - 7.293
   * - 0.4 V
     - 8.601
     - 8.168
     - 10.346
   * - 0.6 V
     - 10.729
     - 11.022
     - 13.199
   * - 1.14 V
     - 11.728
     - 12.349
     - 14.526

The fringe does not move with V_tune. Taking ``cfrw`` from 2e-16 down to 1e-18
takes 1.986 fF off a finger on the default card (2 x 1.99e-16 F/um over its
charge width of 4.99 um) and 2.177 fF on the RF card, whose charge width is
0.48 um wider.

What Magic extracts
-------------------

Magic's extraction rules for the kit put poly and diffusion on one plane and
hold no coupling between them, so the gate edge to the source and drain
diffusion is never extracted. To see what is extracted around a finger, we cut
a window from the RC-extracted layout (one finger from stripe centre to stripe
centre, and one whole row of 41, each with half the gate bands above and below)
and extracted it with the same rules, once with every layer and once with poly
and Metal1 alone.

.. list-table:: Extracted capacitance from the gate per finger in fF
   :header-rows: 1

   * - Window
     - To source, drain and their straps
     - To the well
   * - One finger, every layer
     - 0.718
     - 0.210
   * - One row of 41, every layer
     - 0.723
     - 0.215
   * - One finger, poly and Metal1 alone
     - 0.095
     - 0.181

The only coupling near the gate edge is the fringe of the Metal1 stripes onto
the gate, 0.048 fF at each edge. Most of the rest is the Metal3 and Metal4
``vtune`` sheets under the Metal5 gate plate, which is wiring, and the poly over
the well. The whole core holds 247.1 fF from each tank node to ``vtune``,
1.00 fF per finger with all the wiring, about half the model's fringe even if
all of it were fringe.

So the extraction does not hold the fringe that the RF model drops. The writer
adds the step measured on the default card, 2 x (2e-16 - 1e-18) F/um x 4.99 um
= 1.986 fF per finger, as two plain capacitors, gate to drain and gate to
source. A merged row gets 41 times that on its instance's terminals, so each
half carries 12 capacitors of 40.7 fF, 0.489 pF in all. These capacitors stand
for a part of the device model, not for a drawn device, so they are not the
kit's MIM. The Metal1 fringe that the extraction already holds (0.095 fF per
finger, 23 fF per half) may overlap with part of the model's fringe. We leave
it in, because it moves f0 by about 0.2 %.

Results
-------

The figures of the core come from the whole ``.ci/run`` in a fresh clone of
commit 4b0a38a (``signoff run signoff/core.toml``), on ``tank_core`` extracted
with resistance from its layout, with the tail mirror at L = 2 um and the fixed
MIM trimmed to two 26 x 13.5 um units per half (see "Top of the tuning range
lost at ff with wcs MIM" in the design failures). The default model's f0 is
printed by the same ``resonance`` runs as information. The stage's tuning ends
come from ``tune`` in the same run, with the same extracted core and the other
leaves as schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - core_f0_top, RF model with the fringe (at least 3.75 GHz)
     - 3.918 GHz
     - 3.868 GHz
     - 3.961 GHz
   * - core_f0_top, default model (information)
     - 3.988 GHz
     - 3.934 GHz
     - 4.037 GHz
   * - Tail current of the ``resonance`` runs
     - 1.339 mA
     - 1.274 mA
     - 1.383 mA
   * - tank_loss (at most 3 mS)
     - 1.392 mS
     - 1.383 mS
     - 1.466 mS
   * - V_tune of the tank_loss setting
     - 0.354 V
     - 0.432 V
     - 0.275 V
   * - Stage f0_high, Q set for 60 MHz (at least 3.75 GHz)
     - 3.870 GHz
     - 3.822 GHz
     - 3.910 GHz
   * - Stage f0_low, Q set for 60 MHz (at most 3.45 GHz)
     - 3.044 GHz
     - 3.043 GHz
     - 3.040 GHz

With the fringe in place the core resonates 70 MHz lower at tt than on the
default model, because the RF card's wider charge width adds more than its
missing fringe took away. Before the fringe, with the untrimmed MIM, the RF
model gave 4.176 GHz at tt (the RF deck of ``signoff sim signoff/core.toml
resonance --corner tt`` at commit e99e2d0, rerun by hand with the fringe
capacitors removed), and the stage's f0_high read 4.05 to 4.17 GHz over the
corners. With the fringe and the first MIM the stage's top end at slow_cold
was 3.762 GHz and at the crossing of ff with wcs passives 3.731 GHz, which
the trimmed MIM brought back to 3.822 and 3.789 GHz (``make crossings``).

The fringe moved the core's setting for 3.6 GHz from 0.401 to 0.342 V at tt
(0.354 V with the trimmed MIM), and the core's loss there is 1.39 mS per half
against 1.59 mS before.

Merged rows
-----------

Each row of 41 fingers runs as one instance with ``m = 41`` on the terminals
of its middle finger among those on the row's common drain and source node.
``make merge-check`` runs ``tank_loss`` at every corner with the merged rows
and, at the merged run's V_tune, once more with every finger on its own. The
merged_loss row of ``core.toml`` holds the difference to 1 % at tt in CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - tank_loss, merged rows
     - 1.392 mS
     - 1.383 mS
     - 1.466 mS
   * - tank_loss, every finger
     - 1.397 mS
     - 1.389 mS
     - 1.468 mS
   * - Difference (at most 1 %)
     - 0.31 %
     - 0.47 %
     - 0.18 %

These come from ``make merge-check`` at commit 0b7fa75 (the circuit of the
CI run above), with the tail at L = 2 um, the trimmed MIM and the fringe in the
writer. Before the MIM was trimmed the same check read 0.62, 0.37 and 0.70 %,
and before the merged row took its terminals from the row's common channel
node, 1.11 % at tt. A merged row sends the well current of
its 41 fingers through one piece of the extracted p-well, which is a chain of
about 38 ohm from finger to finger, so the difference grows as the setting
falls toward the bottom of V_tune, where more of the gate's current goes to the
well.
