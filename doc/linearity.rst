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
the command of ``make twotone``, made on 2026-12-20 on the extracted core
with the present circuit (setting V_tune = 0.298 V, vq = 0.796 V, 14.63 dB of
small-signal gain). It took about 40 minutes of wall time, four runs in
parallel.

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
     - -42.53 dBV
     - -92.46 and -92.37 dBV
     - -25.08 dBm
     - 14.48 dB
   * - 10 MHz
     - -45 dBm
     - -37.59 dBV
     - -77.92 and -77.69 dBV
     - -24.95 dBm
     - 14.41 dB
   * - 2 MHz
     - -50 dBm
     - -42.42 dBV
     - -91.68 and -91.43 dBV
     - -25.49 dBm
     - 14.59 dB
   * - 2 MHz
     - -45 dBm
     - -37.49 dBV
     - -77.13 and -76.85 dBV
     - -25.32 dBm
     - 14.51 dB

The IM3 slopes between the two levels are 2.94 dB/dB at 10 MHz and
2.92 dB/dB at 2 MHz. The worst figure, -25.5 dBm, is 0.5 dB short of the
stretch figure, which the model judges.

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
prints both sets of figures side by side. The model's parameters come from
block benches of the same corner (``doc/datasheet.rst``, section Model). The
run of 2026-12-20 (extracted core for the transistors and for the model's
block benches) gave:

.. list-table::
   :header-rows: 1

   * - Spacing
     - Level per tone
     - IIP3, transistors
     - IIP3, model
     - Model less transistors
   * - 2 MHz
     - -50 dBm
     - -25.49 dBm
     - -25.38 dBm
     - +0.12 dB
   * - 2 MHz
     - -45 dBm
     - -25.32 dBm
     - -25.11 dBm
     - +0.21 dB
   * - 10 MHz
     - -50 dBm
     - -25.08 dBm
     - -25.10 dBm
     - -0.02 dB
   * - 10 MHz
     - -45 dBm
     - -24.95 dBm
     - -24.75 dBm
     - +0.21 dB

The model's IM3 slopes are 2.87 dB/dB at 2 MHz and 2.84 dB/dB at 10 MHz.
Its worst figure, -25.4 dBm, is what the stretch row judges, and it misses
-25 dBm by 0.4 dB. The first model read 2.2 to 2.6 dB optimistic, because its
C-V fit missed the curvature of the core's capacitance at the setting. The
design failures, under "Model IIP3 optimistic", give the steps that found it.

