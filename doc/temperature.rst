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
tt gives 1.670, 1.582 and 1.582 mS per half at -40, 27 and 85 C, with the
wiring's temperature coefficient on every extracted resistor.

``make temperature`` finds the 60 MHz setting at 27 C and 1.2 V at tt, ss and
ff, and then runs the stage at five temperatures, once with both controls
held and once with vq held and V_tune set again for 3.6 GHz. The window for
the second case is the one the supply row uses, 45 to 80 MHz on the stable
branch. The runs below were made on 2026-12-21 with the RC-extracted core and
the kit's RF model on its varactors.

.. list-table::
   :header-rows: 1

   * - Temperature
     - f0, controls held
     - Bandwidth, controls held
     - V_tune set again
     - Bandwidth, vq held
     - Stable
   * - tt (1.2 V), V_tune 0.3881 V, vq 0.5270 V
     -
     -
     -
     -
     -
   * - -40 C
     - 3.7360 GHz
     - 37.39 MHz
     - 0.4138 V
     - 66.09 MHz
     - yes
   * - 0 C
     - 3.6478 GHz
     - 51.53 MHz
     - 0.3993 V
     - 60.93 MHz
     - yes
   * - 27 C
     - 3.6002 GHz
     - 60.03 MHz
     - 0.3881 V
     - 60.01 MHz
     - yes
   * - 55 C
     - 3.5598 GHz
     - 68.46 MHz
     - 0.3755 V
     - 60.94 MHz
     - yes
   * - 85 C
     - 3.5247 GHz
     - 77.40 MHz
     - 0.3604 V
     - 63.59 MHz
     - yes
   * - ss (1.2 V), V_tune 0.4457 V, vq 0.5569 V
     -
     -
     -
     -
     -
   * - -40 C
     - 3.7180 GHz
     - 39.23 MHz
     - 0.4680 V
     - 63.12 MHz
     - yes
   * - 0 C
     - 3.6409 GHz
     - 51.84 MHz
     - 0.4555 V
     - 59.63 MHz
     - yes
   * - 27 C
     - 3.5997 GHz
     - 59.86 MHz
     - 0.4457 V
     - 59.85 MHz
     - yes
   * - 55 C
     - 3.5647 GHz
     - 68.03 MHz
     - 0.4341 V
     - 61.61 MHz
     - yes
   * - 85 C
     - 3.5342 GHz
     - 76.78 MHz
     - 0.4204 V
     - 65.01 MHz
     - yes
   * - ff (1.2 V), V_tune 0.3294 V, vq 0.4667 V
     -
     -
     -
     -
     -
   * - -40 C
     - 3.7496 GHz
     - 34.06 MHz
     - 0.3568 V
     - 66.97 MHz
     - yes
   * - 0 C
     - 3.6533 GHz
     - 50.13 MHz
     - 0.3414 V
     - 61.08 MHz
     - yes
   * - 27 C
     - 3.5998 GHz
     - 59.81 MHz
     - 0.3294 V
     - 59.80 MHz
     - yes
   * - 55 C
     - 3.5539 GHz
     - 69.22 MHz
     - 0.3159 V
     - 60.48 MHz
     - yes
   * - 85 C
     - 3.5142 GHz
     - 78.93 MHz
     - 0.2999 V
     - 62.93 MHz
     - yes

With vq held the bandwidth stays within 59.6 to 67.0 MHz at all three
process corners, so the SoC only has to follow f0 with V_tune. With both
controls held f0 falls by about 1.7 MHz/K at tt, because the varactors'
threshold moves with temperature on the steep part of their C-V curve, and
the band narrows when cold because the coil's parallel loss falls as f0
rises. The CI corners' temperatures are covered by the trimmed rows there,
not by this run.
