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
turns vq into a current through an rppd, adds a floor that barely moves over
the corners, and mirrors the sum into the tail, so that the pair keeps its gm
over supply and temperature. A differential source follower drives the mixer
input.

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
     - 5 % to 95 % of VDD, from ``vss``
     - tail current, and so Q; higher vq gives a narrower band
   * - ``vdd``, ``vss``
     - 1.08 to 1.32 V
     - one supply, shared with logic

Both controls come from the SoC's DACs on the stage's own rails, so V_tune
is referred to the ``vdd`` pin and vq to the ``vss`` pin. Every bench drives
each control through 10 kohm from a source on its own pin and feeds both
``vdd`` and ``vss`` through 0.5 ohm and 1 nH of package. The stage works
from -40 to 85 C, and every figure below holds at the corners tt (1.2 V,
27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff,
1.32 V, 85 C, bcs passives) unless it says otherwise. The tank, gate and
source inductors are lumped models with a Q of 10 and stay off chip of the
drawn core.

Results
-------

The table below comes from ``signoff run signoff/resonator.toml`` as
``.ci/run`` ran it in a fresh clone of commit 71dad43 on 2026-12-21. Every
figure is on the transistors of all five leaves, with ``tank_core`` extracted
from its layout with resistance, the kit's RF model on each of its varactor
fingers, and the other four leaves as schematics with estimated wire loads.
signoff's own table calls the figures "on the schematic" because four of the
five leaves are schematics. Rows with one value hold at tt alone, as the
specification states them, and the mismatch rows hold in 8 fixed-seed
samples at tt. Every binding row is met. Both stretch rows are missed, and
``signoff/pending`` lists them. The last row is one of our own.

.. include:: results_resonator.rst

In the same run, ac60 at tt printed a supply current of 10.03 mA at the
60 MHz setting. The drawn core's own run (``signoff run signoff/core.toml``)
passed DRC, LVS and both of its rows, and the core covers 5924 um^2:

.. include:: results_core.rst

.. image:: tank_core_layout.png

Calibration
-----------

The SoC sets f0 with V_tune and then the bandwidth with vq. The controls
interact a little (f0 moves a few MHz as vq moves), so the trim steps both
together. The settings below come from ``ac60`` in the sign-off run at
941153b (RC-extracted core with the RF model), and the bandwidth slope from
the last sweeps of that run's trims, a secant over 3 to 33 mV of vq at the
setting.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - V_tune at the 60 MHz setting
     - 0.388 V
     - 0.457 V
     - 0.317 V
   * - vq at the 60 MHz setting
     - 0.527 V
     - 0.626 V
     - 0.404 V
   * - Bandwidth slope against vq at the setting
     - -0.46 MHz/mV
     - -0.48 MHz/mV
     - -0.48 MHz/mV

The tuning slope and the vq at which the stage starts to oscillate have not
been measured again with the redrawn core: ``make calibration`` was last run
on the first core (2026-12-20), and ``doc/calibration.rst`` with its two
plots still shows that core, whose setting sat 41 to 46 mV of vq below the
onset.

With both controls held at the 60 MHz setting found at tt, 1.2 V and 27 C,
f0 drifts by -1.69 MHz/K over -40 to 85 C and by +2.7 MHz/V over 1.08 to
1.32 V, straight-line fits over five points each (``make temperature`` and
the sign-off run's ``supply`` bench). Over the temperature range the drift
is 211 MHz, so the SoC must recalibrate V_tune with temperature. With vq held
and V_tune set again, the bandwidth stays within 59.6 to 67.0 MHz at tt, ss
and ff (``doc/temperature.rst``).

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

The model bench runs at every corner in CI. The figures below come from the
model and the RC-extracted core (varactor rows merged, RF model on), in one
run of ``signoff sim signoff/resonator.toml model`` at each corner on commit
fba192d:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Block bench
   * - LNA transconductance gm
     - 4.938 mS
     - 3.455 mS
     - 6.392 mS
     - LNA and input network, tank nodes held
   * - Tank L, C, g_tank with the tail off
     - 1.016 nH, 1.918 pF, 5.02 mS
     - 1.016 nH, 1.917 pF, 4.97 mS
     - 1.016 nH, 1.919 pF, 5.11 mS
     - stage at the setting with no current into the tail mirror, LNA and follower divided out
   * - Pair's capacitance at the setting's tail, added to c_fix
     - 11.9 fF
     - 13.0 fF
     - 12.1 fF
     - core at the tail less the core with the tail off
   * - Varactor C per half at the setting, slope
     - 2.115 pF, 7.94 pF/V
     - 2.001 pF, 10.46 pF/V
     - 2.223 pF, 6.48 pF/V
     - core with the tail off, driven from vtune
   * - Rest of the core, c_x2
     - -1.91 pF/V^2
     - -3.93 pF/V^2
     - -1.24 pF/V^2
     - core at the tail, AC at DC offsets
   * - Pair i_pair_max, v_pair, shape
     - 0.679 mA, 0.153 V, square law
     - 0.670 mA, 0.148 V, tanh
     - 0.789 mA, 0.171 V, square law
     - core at the tail, DC transfer to 200 mV
   * - Tail current of the setting
     - 1.450 mA
     - 1.150 mA
     - 1.729 mA
     - the same
   * - Follower gain a_f at 3.6 GHz
     - 0.802
     - 0.783
     - 0.814
     - follower into 200 fF
   * - Capacitance on vtune, c_tune
     - 20.9 pF
     - 22.6 pF
     - 19.1 pF
     - bypass and isolated well at 2 MHz
   * - Untrimmed model f0, bandwidth
     - 3.5945 GHz, 48.9 MHz
     - 3.5941 GHz, 37.1 MHz
     - 3.5937 GHz, 41.8 MHz
     -
   * - Trim: pair scale, V_tune less the transistors'
     - 0.970, -1.5 mV
     - 0.939, -1.2 mV
     - 0.952, -2.1 mV
     -

The tank is measured on the whole stage at its 60 MHz setting, with the Q
control's output ended on a source of its own and no current into the tail
mirror. The pair is then off while the LNA, the follower and the vtune
network still load the tank. The earlier sweep at vq = 0 kept the Q
control's floor of about 0.4 mA in the tail and read 3.10 mS at tt, so the
trim had to scale the pair by 0.54 (design failures, "Model's tank measured
at the Q control's floor"). The scale is now within 6 % of 1. What is left
is the pair's conductance at 3.6 GHz, which is 3 to 6 % below the slope of
its DC transfer, and the stage's admittance at the setting less that with
the tail off gives the same ratios. The model's V_tune sits 1.2 to 2.1 mV
below the transistors' because the model's loss and reactances do not change
across the band, while the stage's do. Its results against the transistors,
in the same runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Peak gain, model
     - 14.75 dB
     - 11.43 dB
     - 17.12 dB
   * - Peak gain, transistors
     - 14.63 dB
     - 11.34 dB
     - 16.98 dB
   * - Gain at the -40 dBm tone less small-signal gain, transistors
     - -0.15 dB
     - -0.13 dB
     - -0.20 dB
   * - The same, model
     - -0.19 dB
     - -0.26 dB
     - -0.25 dB
   * - IIP3, model, worst of both spacings and levels
     - -26.12 dBm
     -
     -

With the pair at its measured strength the model's IIP3 at tt is 0.4 dB
lower than the -25.73 dBm of the scaled pair, and 1.1 dB short of the
stretch row's -25 dBm. The worst case is the 2 MHz spacing at -50 dBm. At
slow_cold the model compresses twice as much as the transistors. There the
pair's DC transfer fits a tanh whose conductance curves by 206 mS/V^2, while
the core's AC conductance at DC offsets curves by 95 mS/V^2.

The transistors' IIP3 has not been simulated with the redrawn core: ``make
twotone`` was last run on the first core (2026-12-20, capacitance-only
extraction, no RF model), where it read -24.95 to -25.49 dBm and the model
of that core read at most 0.21 dB above it (``doc/linearity.rst``). Away
from the band the model's response reads high, because its gm and follower
gain are those at 3.6 GHz.

The planted cascode fault, which leaves the LNA's tank cascodes one finger
of their four, moved the model's gm from 4.938 to 1.340 mS at tt and the
transistors' gain from 14.63 to 3.30 dB on the first core
(``doc/design_review.rst``). It fails the gain row in every CI run.

What 1.2 V changed
------------------

The design follows the second-order section of "A Q-Enhanced 3.6 GHz Tunable
CMOS Bandpass Filter for Wideband Wireless Applications" (J. Ge, M.Sc.
thesis, University of Saskatchewan, 2004, sections 3.1.2 to 3.1.8), which ran
from 1.8 V.

- Stack headroom. Every stack lost a device's worth of voltage. The LNA's
  cascode gates sit at VDD and the bias loop holds one diode per branch,
  because a PMOS diode over an NMOS diode needs about 1.4 V at slow_cold. The
  pair is 96 um wide, so that its Vgs stays low at the Q control's ceiling,
  and the tail keeps 0.25 V above its Vdsat there at slow_cold (``make
  qctl``, schematic).
- Varactor type. The thesis used p+-to-n-well junction varactors with a
  C_max/C_min of 1.11 (section 3.1.4.4). With at most 1.2 V of reverse bias
  a junction gives even less, so the varactors here are inversion-mode NMOS
  in an isolated p-well with source, drain and body on ``vtune``. Their gate
  sits at the tank's common mode, which is VDD, so the control is referred
  to VDD and a setting held against VDD holds f0 as the supply moves. Such a
  varactor at its threshold loses through its channel, so the gates are
  0.2 um long (246 fingers of 5 um a half), which gives a Q of about 37 at the
  setting with the kit's RF model (``make varactor-rf``).
- Tuning range. The thesis tuned f0 over about 150 MHz. Here 60 MHz is
  settable from 3.16 to 4.12 GHz at tt with the RC-extracted core and the RF
  model (sign-off run). The price is a steep C-V near the setting, so the
  control needs fine resolution, and a curved one, which sets much of the
  stage's IIP3.
