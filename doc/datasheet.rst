Q-enhanced 3.6 GHz bandpass stage: datasheet
=============================================

The stage is a tunable second-order bandpass filter with gain for the receive
path of a radio SoC on IHP SG13G2. It runs from the SoC's 1.2 V supply and
sets a 60 MHz bandwidth at 3.6 GHz, with about 14.6 dB of voltage gain from
its input pins into the mixer (typical). Two analog controls set it: V_tune
moves f0 and vq sets Q, and so the bandwidth. Three stages can be cascaded
later for a sixth-order response.

An inductively degenerated cascode LNA drives a parallel LC tank. A
cross-coupled NMOS pair cancels most of the tank's loss, and its tail
current, set by vq, sets Q. Inversion-mode MOS varactors in an isolated
p-well tune f0. A constant-gm bias feeds every block, and the Q control
passes the tail a current that follows the pair's own need over supply and
temperature. A differential source follower drives the mixer input.

.. code-block:: text

    inp/inn -> Cc -> Lg -> [lna] -> tankp/tankn -> [follower] -> outp/outn (200 fF each)
                           |  Ls        |  L tank, center tap at VDD
                           |            +-- [tank_core]: cross-coupled pair, tail, varactors, MIM (drawn)
    vq ------> [qctl] ---- itail -------+       ^ vtune (referred to VDD, 19 pF bypass to VDD)
    [bias] constant gm with start-up -> ilna, ifol, iq

Pins and operating conditions
-----------------------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Range
     - Function
   * - ``inp``, ``inn``
     - AC coupled on chip
     - RF input from a 100 ohm differential source, matched at 3.6 GHz
   * - ``outp``, ``outn``
     - DC about VDD - 0.6 V
     - to the mixer input, 200 fF per side
   * - ``vtune``
     - V_tune = V(vdd) - V(vtune), 5 % to 95 % of VDD
     - varactor source, drain and body; higher V_tune gives lower f0
   * - ``vq``
     - 5 % to 95 % of VDD, from ground
     - tail current, and so Q; higher vq gives a narrower band
   * - ``vdd``, ``vss``
     - 1.08 to 1.32 V
     - one supply, shared with logic

Both controls are driven through 10 kohm in every bench. The stage works
from -40 to 85 C, and every figure below holds at the corners tt (1.2 V,
27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff,
1.32 V, 85 C, bcs passives) unless it says otherwise. The tank, gate and
source inductors are lumped models with a Q of 10 and stay off chip of the
drawn core.

Results
-------

RESULTS

Calibration
-----------

The SoC sets f0 with V_tune and then the bandwidth with vq. The controls
interact a little (f0 falls a few MHz as vq rises), so the trim steps both
together. The figures it needs come from ``make calibration`` and ``make
plots`` (2026-12-20, extracted core), with ``doc/calibration.rst`` holding
the full tables.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - V_tune at the 60 MHz setting
     - 0.298 V
     - 0.359 V
     - 0.250 V
   * - vq at the 60 MHz setting
     - 0.796 V
     - 0.884 V
     - 0.727 V
   * - Tuning slope at that setting
     - -3.34 GHz/V
     - -4.53 GHz/V
     - -2.37 GHz/V
   * - vq at which the stage starts to oscillate (f0 held at 3.6 GHz)
     - 0.837 V
     - 0.929 V
     - 0.768 V
   * - Margin from the setting to that vq
     - 41 mV
     - 46 mV
     - 41 mV

With both controls held at the 60 MHz setting found at tt, 1.2 V and 27 C,
f0 drifts by -1.96 MHz/K over -40 to 85 C and by +12.4 MHz/V over 1.08 to
1.32 V, straight-line fits over five points each (``temperature`` and
``supply`` benches in ``make plots``). Over the temperature range the drift
is 245 MHz, so the SoC must recalibrate V_tune with temperature. With vq held
and V_tune set again, the bandwidth stays within 60 to 70 MHz
(``doc/temperature.rst``). The vq range should be limited below the onset
above with room for the temperature and the tuning: at the top of the tuning
range with vq held at its 3.6 GHz setting, the stage oscillates at tt and
fast_hot (``doc/calibration.rst``).

.. image:: tuning_f0.png

.. image:: bandwidth_vq.png

.. image:: drift.png

Response
--------

.. image:: response_60mhz.png

.. image:: ringing_30mhz.png

The two-port parameters of the 60 MHz setting at tt, from 2.9 to 4.4 GHz, are
written by ``make touchstone`` to ``build/stage_60mhz_tt.s2p`` (scikit-rf,
100 ohm differential on both ports, differential mode only). The mixer load
is left out, so the file can be cascaded with the mixer's own input. Its gain
into 200 fF per side at 3.6 GHz agrees with ac60's to 1e-5 dB in the run of
2026-12-20, and the bench fails when the two differ by more than 0.3 dB.

Model
-----

``model/resonator.va`` describes the stage as one differential resonator for
system simulation, built by OpenVAF. Its equations are

.. code-block:: text

    i_in       = gm v_in
    0          = d/dt q_C(v, e) + i_L + g_tank v + i_pair(v) - i_in
    v          = L di_L/dt
    q_C(v, e)  = c_fix v + q_x(v) + (Q_v(V_tune - e + v/2) - Q_v(V_tune - e - v/2)) / 2
    0          = c_tune de/dt + e / r_tune - d/dt (Q_v(V_tune - e + v/2) + Q_v(V_tune - e - v/2))
    i_pair(v)  = -i_pair_max tanh(v / v_pair)
    v_out      = a_f v_f tanh(v / v_f)

where Q_v is the charge of one half's varactors, the integral of their C-V
polynomial about the setting, e is the departure of vtune from its setting,
and q_x carries the rest of the core's capacitance curve. The ``model``
bench takes every parameter from block benches at the same corner (the LNA
with its input network, the follower, the varactors' C-V, the pair's DC
transfer to 200 mV at the setting's tail, the core's capacitance at DC
offsets, the network on vtune, and the tank with the tail off), trims the
model to 60 MHz at 3.6 GHz and compares its peak gain with the transistors'.
The polynomial holds within about 0.1 V of the setting, so the model is for
the 60 MHz setting and its neighbourhood, not for the whole tuning range.

.. image:: model_response.png

MODEL

What 1.2 V changed
------------------

The design follows the second-order section of "A Q-Enhanced 3.6 GHz Tunable
CMOS Bandpass Filter for Wideband Wireless Applications" (J. Ge, M.Sc.
thesis, University of Saskatchewan, 2004, sections 3.1.2 to 3.1.8), which ran
from 1.8 V.

- Stack headroom. Every stack lost a device's worth of voltage. The LNA's
  cascode gates sit at VDD, the pair's tail works with about 0.33 V at
  slow_cold, and the bias loop holds one diode per branch, because a PMOS
  diode over an NMOS diode needs about 1.4 V at slow_cold.
- Varactor type. The thesis used p+-to-n-well junction varactors with a
  C_max/C_min of 1.11 (section 3.1.4.4). With at most 1.2 V of reverse bias
  a junction gives even less, so the varactors here are inversion-mode NMOS
  in an isolated p-well with source, drain and body on ``vtune``. Their gate
  sits at the tank's common mode, which is VDD, so the control is referred
  to VDD and a setting held against VDD holds f0 as the supply moves.
- Tuning range. The thesis tuned f0 over about 150 MHz. Here ``tank_core``
  spans 2.86 to 4.64 pF per half at typical over V_tune 0 to 1 V (the C-V
  deck of ``make blocks``, schematic, without the drawn wiring), which gives
  3.21 to 3.99 GHz with 60 MHz settable at both ends at tt. The price is a
  steep C-V near the setting (about 3.3 GHz/V at tt), so the control needs
  fine resolution, and a curved one, which sets much of the stage's IIP3.
