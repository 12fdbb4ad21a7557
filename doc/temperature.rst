Q over temperature
==================

The pair cancels most of the tank loss, so any drift of its gm against the
loss is multiplied by Q_eff/Q_tank, about 6 at the 60 MHz setting. The Q
control therefore hands the tail a current that follows the pair's own need
rather than the bias loop's. At the 60 MHz setting about half of the tail is a
fixed share of ``iq`` (the difference of the sinks SB and SA in ``qctl``) and
half is 2 (vq - Vref) / RD, which is flat because Vref is. Trimming the first
cut to 60 MHz at each temperature showed that the pair needs 1.23, 1.40 and
1.61 mA of tail at -40, 27 and 85 C, 31 % more over the range, while ``iq``
rises 73 %.

``make temperature`` finds the 60 MHz setting at 27 C (tt, 1.2 V) and then
runs the stage at five temperatures, once with both controls held and once
with vq held and V_tune set again for 3.6 GHz. The window for the second case
is the one the supply row uses, 45 to 80 MHz on the stable branch. The run
below was made on 2026-12-20 with the extracted core, with the setting at
V_tune = 0.298 V and vq = 0.796 V.

.. list-table::
   :header-rows: 1

   * - Temperature
     - f0, controls held
     - Bandwidth, controls held
     - V_tune set again
     - Bandwidth, vq held
     - Stable
   * - -40 C
     - 3.7610 GHz
     - 41.80 MHz
     - 0.3312 V
     - 70.01 MHz
     - yes
   * - 0 C
     - 3.6563 GHz
     - 51.07 MHz
     - 0.3122 V
     - 61.01 MHz
     - yes
   * - 27 C
     - 3.6000 GHz
     - 60.08 MHz
     - 0.2978 V
     - 60.08 MHz
     - yes
   * - 55 C
     - 3.5538 GHz
     - 70.30 MHz
     - 0.2816 V
     - 62.37 MHz
     - yes
   * - 85 C
     - 3.5157 GHz
     - 80.70 MHz
     - 0.2626 V
     - 66.30 MHz
     - yes

With vq held the bandwidth stays within 60 to 70 MHz, so the SoC only has to
follow f0 with V_tune. Both ends are a few MHz wide because Vref bends
slightly over the range. With both controls held f0 falls by about 2 MHz/K,
because the varactors' threshold moves about 1 mV/K on the steep part of
their C-V curve. The band then narrows when cold because the coil's parallel
loss falls as f0 rises. The run was made at tt only. The CI corners'
temperatures are covered by the trimmed rows there, not by this run.
