Linearity
=========

Two mechanisms set the stage's IIP3, and the Q enhancement multiplies both:
the pair's conductance, which compresses with the tank swing, and the
varactors' C-V curve, which the swing moves along. ``make twotone`` trims the
stage to the 60 MHz setting at tt and drives two equal tones through the
100 ohm source, 10 MHz apart (3.595 and 3.605 GHz) and 2 MHz apart (3.598
and 3.600 GHz, which sit on a 2 MHz grid so that a 500 ns window holds whole
periods of every tone), each at -50 and -45 dBm per tone. The output tones
and the IM3 products come from a single-bin DFT over a settled window of
whole periods, and IIP3 is extrapolated from each level. The transients use
tight tolerances (reltol 1e-5), because ngspice's defaults leave a numerical
floor above IM3 at these levels.

The run below is ``signoff sim benches/offline.toml twotone --corner tt``,
the command of ``make twotone``, made on 2026-12-21 at commit 0b7fa75 on the
RC-extracted core with the kit's RF model on its merged varactor rows and
their outer fringe (setting V_tune = 0.342 V, vq = 0.554 V, 14.61 dB of
small-signal gain). It took 35 minutes of wall time, four runs in parallel.

.. list-table::
   :header-rows: 1

   * - Spacing
     - Level per tone
     - Fundamental out
     - IM3 out, lower and upper
     - IIP3
     - Tone gain
   * - 10 MHz
     - -50 dBm
     - -42.55 dBV
     - -97.49 and -97.61 dBV
     - -22.53 dBm
     - 14.45 dB
   * - 10 MHz
     - -45 dBm
     - -37.65 dBV
     - -83.04 and -83.03 dBV
     - -22.31 dBm
     - 14.35 dB
   * - 2 MHz
     - -50 dBm
     - -42.44 dBV
     - -96.65 and -96.33 dBV
     - -23.06 dBm
     - 14.56 dB
   * - 2 MHz
     - -45 dBm
     - -37.55 dBV
     - -82.39 and -81.65 dBV
     - -22.95 dBm
     - 14.46 dB

The IM3 slopes between the two levels are 2.89 dB/dB at 10 MHz and
2.94 dB/dB at 2 MHz. The worst figure, -23.1 dBm, is 1.9 dB above the
stretch figure, which the model judges. The first core read -25.5 dBm worst
at a setting of 0.298 V. With the fringe in the writer the setting sits at
0.342 V, where the curvature of the varactors' C-V is smaller.

Exploration runs on the schematic at -45 dBm showed which mechanism
dominates. Replacing the varactors with linear capacitors gave -24.2 dBm
(10 MHz) and -24.7 dBm (2 MHz) on the first cut, against -30.0 and
-29.2 dBm as built, so the varactors and not the pair limit IIP3. Part of
their share came from the beat of their even-order charge on vtune, which is
why the stage now has a 19 pF bypass from vtune to VDD. The steps that led
here are in the design failures, under "IIP3 short of the stretch figure".

The model against the transistors
---------------------------------

``make twotone`` then runs the ``model`` bench at tt, which trims the
Verilog-A model to the same setting and drives it with the same tones, and
``tools/iip3_compare.py`` prints both sets of figures side by side. The model's
parameters come from block benches of the same corner (``doc/datasheet.rst``,
section Model), with the tank measured at zero tail current. The model's
figures below are from the ``model`` bench at tt in the whole ``.ci/run`` at
commit 6bc6ad4, the same circuit as the transistors' run:

.. list-table::
   :header-rows: 1

   * - Spacing
     - Level per tone
     - IIP3, transistors
     - IIP3, model
     - Model less transistors
   * - 2 MHz
     - -50 dBm
     - -23.06 dBm
     - -23.85 dBm
     - -0.79 dB
   * - 2 MHz
     - -45 dBm
     - -22.95 dBm
     - -23.22 dBm
     - -0.27 dB
   * - 10 MHz
     - -50 dBm
     - -22.53 dBm
     - -23.08 dBm
     - -0.55 dB
   * - 10 MHz
     - -45 dBm
     - -22.31 dBm
     - -22.71 dBm
     - -0.39 dB

The model's IM3 slopes are 2.73 dB/dB at 2 MHz and 2.83 dB/dB at 10 MHz. Its
worst figure, -23.85 dBm, is what the stretch row judges, and it meets
-25 dBm. It reads 0.3 to 0.8 dB pessimistic against the transistors, within
the 1 dB that the model's gain is held to. An earlier model, trimmed from a
tank measured with the Q control's floor current on, scaled its pair by
about 0.5 and read -25.7 dBm on the first core. The first model of all read
2.2 to 2.6 dB optimistic, because its C-V fit missed the curvature of the
core's capacitance at the setting. The design failures, under "Model IIP3
optimistic", give the steps that found it.

