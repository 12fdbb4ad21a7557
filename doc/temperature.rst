Q over temperature
==================

The pair cancels most of the tank loss, so any drift of its gm against the
loss is multiplied by Q_eff/Q_tank, about 6 at the 60 MHz setting. The Q
control therefore hands the tail a current that follows the pair's own need
rather than the bias loop's. Most of the tail comes from vq through the
follower MF and its resistor in ``qctl``. MF's Vgs falls with temperature and
part of its resistor is rhigh, whose value falls too, so with vq held the tail
rises about 0.2 %/K, which holds the pair's gm at the currents of the
settings (``make qctl``). The core's own loss barely moves: ``tank_loss`` at
tt gives 1.457, 1.393 and 1.398 mS per half at -40, 27 and 85 C, with the
wiring's temperature coefficient on every extracted resistor.

``make temperature`` finds the 60 MHz setting at 27 C and 1.2 V at tt, ss and
ff, and then runs the stage at five temperatures, once with both controls
held and once with vq held and V_tune set again for 3.6 GHz. The window for
the second case is the one the supply row uses, 45 to 80 MHz on the stable
branch. The runs below were made by ``make temperature`` on 2026-12-21 at
commit 0b7fa75 (tail mirror at L = 2 um, trimmed MIM), with the RC-extracted
core, the kit's RF model on its merged varactor rows and their outer fringe.

.. list-table::
   :header-rows: 1

   * - Temperature
     - f0, controls held
     - Bandwidth, controls held
     - V_tune set again
     - Bandwidth, vq held
     - Stable
   * - tt (1.2 V), V_tune 0.3424 V, vq 0.5545 V
     -
     -
     -
     -
     -
   * - -40 C
     - 3.7456 GHz
     - 17.80 MHz
     - 0.3776 V
     - 59.05 MHz
     - yes
   * - 0 C
     - 3.6613 GHz
     - 42.95 MHz
     - 0.3575 V
     - 58.58 MHz
     - yes
   * - 27 C
     - 3.5999 GHz
     - 60.10 MHz
     - 0.3424 V
     - 60.10 MHz
     - yes
   * - 55 C
     - 3.5402 GHz
     - 76.51 MHz
     - 0.3254 V
     - 62.99 MHz
     - yes
   * - 85 C
     - 3.4849 GHz
     - 92.43 MHz
     - 0.3057 V
     - 67.35 MHz
     - yes
   * - ss (1.2 V), V_tune 0.4001 V, vq 0.5698 V
     -
     -
     -
     -
     -
   * - -40 C
     - 3.7504 GHz
     - 14.12 MHz
     - 0.4327 V
     - 57.13 MHz
     - yes
   * - 0 C
     - 3.6615 GHz
     - 42.24 MHz
     - 0.4142 V
     - 57.89 MHz
     - yes
   * - 27 C
     - 3.6001 GHz
     - 60.24 MHz
     - 0.4001 V
     - 60.22 MHz
     - yes
   * - 55 C
     - 3.5423 GHz
     - 76.92 MHz
     - 0.3842 V
     - 63.97 MHz
     - yes
   * - 85 C
     - 3.4900 GHz
     - 92.77 MHz
     - 0.3656 V
     - 69.01 MHz
     - yes
   * - ff (1.2 V), V_tune 0.2844 V, vq 0.5070 V
     -
     -
     -
     -
     -
   * - -40 C
     - 3.7410 GHz
     - 19.25 MHz
     - 0.3212 V
     - 59.44 MHz
     - yes
   * - 0 C
     - 3.6617 GHz
     - 42.53 MHz
     - 0.3002 V
     - 58.41 MHz
     - yes
   * - 27 C
     - 3.6003 GHz
     - 59.70 MHz
     - 0.2844 V
     - 59.68 MHz
     - yes
   * - 55 C
     - 3.5384 GHz
     - 76.64 MHz
     - 0.2669 V
     - 62.53 MHz
     - yes
   * - 85 C
     - 3.4797 GHz
     - 93.21 MHz
     - 0.2466 V
     - 66.90 MHz
     - yes

With vq held from the setting found at 27 C, the bandwidth stays within
57.1 to 69.0 MHz at all three process corners. A setting found near either
end of the temperature range spreads the bandwidth further when the die moves
to the other end, so the SoC must set vq again, not only V_tune, once the die
has moved far from the temperature of its calibration. With both
controls held f0 falls by about 2.1 MHz/K at tt (a straight line through the
five points), because the varactors' threshold moves with temperature on the
steep part of their C-V curve, and the band narrows when cold because the
coil's parallel loss falls as f0 rises. The setting sits lower on the C-V
step than before the fringe was put back (0.342 V against 0.388 V at tt),
where the step is steeper, so the drift grew from 1.7 MHz/K. The CI corners'
temperatures are covered by the trimmed rows there, not by this run.
