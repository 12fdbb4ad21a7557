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
``.ci/run`` ran it in a fresh clone of commit 4b0a38a on 2026-12-21. Every
figure is on the transistors of all five leaves, with ``tank_core`` extracted
from its layout with resistance, the kit's RF model on its 492 varactor
fingers (merged into one instance per row of 41, within 1 % of every finger
by the core's merged_loss row) with their outer gate fringe put back, and the
other four leaves as schematics with estimated wire loads. signoff's own
table calls the figures "on the schematic" because four of the five leaves
are schematics. Rows with one value hold at tt alone, as the specification
states them, and the mismatch rows hold in 8 fixed-seed samples at tt. Every
binding row is met. The noise figure, a stretch row, is missed and
``signoff/pending`` lists it. The IIP3 stretch row is met on the model. The
last row is one of our own.

.. include:: results_resonator.rst

In the same run, ac60 at tt printed a supply current of 9.98 mA at the
60 MHz setting. The drawn core's own run (``signoff run signoff/core.toml``)
passed DRC, LVS and its three rows, and the core covers 6244 um^2:

.. include:: results_core.rst

.. image:: tank_core_layout.png

Calibration
-----------

The SoC sets f0 with V_tune and then the bandwidth with vq. The controls
interact a little (f0 moves a few MHz as vq moves), so the trim steps both
together. The settings below come from ``ac60`` in the same CI run, and the
bandwidth slope and the onset of oscillation from ``make calibration`` at
commit 0b7fa75 (``doc/calibration.rst``), both on the RC-extracted core with
the RF model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - V_tune at the 60 MHz setting
     - 0.342 V
     - 0.423 V
     - 0.262 V
   * - vq at the 60 MHz setting
     - 0.554 V
     - 0.605 V
     - 0.464 V
   * - Tuning slope at the setting
     - -3.82 GHz/V
     - -4.72 GHz/V
     - -3.37 GHz/V
   * - Bandwidth slope against vq at the setting
     - -0.45 MHz/mV
     - -0.50 MHz/mV
     - -0.46 MHz/mV
   * - vq at the onset of oscillation, less the setting's
     - 134 mV
     - 120 mV
     - 131 mV

With both controls held at the 60 MHz setting found at tt, 1.2 V and 27 C,
f0 drifts by -2.11 MHz/K over -40 to 85 C and by +5.3 MHz/V over 1.08 to
1.32 V, straight-line fits over five points each (``make temperature`` at
commit 0b7fa75 and the CI run's ``supply`` bench). Over the temperature range
the drift is 261 MHz, so the SoC must recalibrate V_tune with temperature.
With vq held from the setting found at 27 C and V_tune set again, the
bandwidth stays within 57.1 to 69.0 MHz at tt, ss and ff
(``doc/temperature.rst``). A setting found near either end of the range
spreads it further, so the SoC sets vq again as well once the die has moved
far from the temperature of its calibration.

.. image:: drift.png

Response
--------

.. image:: response_60mhz.png

.. image:: ringing_30mhz.png

The two-port parameters of the 60 MHz setting at tt, from 2.9 to 4.4 GHz, are
written by ``make touchstone`` to ``build/stage_60mhz_tt.s2p`` (scikit-rf,
100 ohm differential on both ports, differential mode only). The mixer load
is left out, so the file can be cascaded with the mixer's own input. Its gain
into 200 fF per side at 3.6 GHz agrees with ac60's to 0.001 dB in the run of
``make touchstone`` at commit 0b7fa75 (RC-extracted core, RF model), and the
bench fails when the two differ by more than 0.3 dB.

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
model and the RC-extracted core (varactor rows merged, RF model on, fringe
put back), in the ``model`` bench of the CI run at 4b0a38a:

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
     - 1.016 nH, 1.919 pF, 4.90 mS
     - 1.016 nH, 1.918 pF, 4.81 mS
     - 1.016 nH, 1.920 pF, 5.00 mS
     - stage at the setting with no current into the tail mirror, LNA and follower divided out
   * - Pair's capacitance at the setting's tail, added to c_fix
     - 11.5 fF
     - 12.5 fF
     - 11.7 fF
     - core at the tail less the core with the tail off
   * - Varactor C per half at the setting, slope
     - 2.218 pF, 8.00 pF/V
     - 2.121 pF, 9.56 pF/V
     - 2.312 pF, 7.14 pF/V
     - core with the tail off, driven from vtune
   * - Rest of the core, c_x2
     - -1.38 pF/V^2
     - -1.27 pF/V^2
     - -1.15 pF/V^2
     - core at the tail, AC at DC offsets
   * - Pair i_pair_max, v_pair, shape
     - 0.630 mA, 0.149 V, square law
     - 0.517 mA, 0.128 V, square law
     - 0.733 mA, 0.167 V, square law
     - core at the tail, DC transfer to 200 mV
   * - Tail current of the setting
     - 1.356 mA
     - 1.066 mA
     - 1.620 mA
     - the same
   * - Follower gain a_f at 3.6 GHz
     - 0.802
     - 0.783
     - 0.814
     - follower into 200 fF
   * - Capacitance on vtune, c_tune
     - 20.9 pF
     - 22.6 pF
     - 19.2 pF
     - bypass and isolated well at 2 MHz
   * - Untrimmed model f0, bandwidth
     - 3.5942 GHz, 55.7 MHz
     - 3.5944 GHz, 64.4 MHz
     - 3.5935 GHz, 50.0 MHz
     -
   * - Trim: pair scale, V_tune less the transistors'
     - 0.988, -1.5 mV
     - 1.014, -1.3 mV
     - 0.973, -2.0 mV
     -

The tank is measured on the whole stage at its 60 MHz setting, with the Q
control's output ended on a source of its own and no current into the tail
mirror. The pair is then off while the LNA, the follower and the vtune
network still load the tank. The earlier sweep at vq = 0 kept the Q
control's floor of about 0.4 mA in the tail and read 3.10 mS at tt, so the
trim had to scale the pair by 0.54 (design failures, "Model's tank measured
at the Q control's floor"). The scale is now within 3 % of 1 at every corner.
What is left is the difference between the pair's conductance at 3.6 GHz and
the slope of its DC transfer. The model's V_tune sits 1.3 to 2.0 mV below the
transistors' because the model's loss and reactances do not change across
the band, while the stage's do. Its results against the transistors, in the
same runs:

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
     - 14.62 dB
     - 11.33 dB
     - 17.02 dB
   * - Gain at the -40 dBm tone less small-signal gain, transistors
     - -0.20 dB
     - -0.18 dB
     - -0.24 dB
   * - The same, model
     - -0.21 dB
     - -0.16 dB
     - -0.27 dB
   * - IIP3, model, worst of both spacings and levels
     - -23.85 dBm
     -
     -

With the pair at its measured strength and the setting where the fringe puts
it, the model's IIP3 at tt is -23.85 dBm, 1.2 dB above the stretch row's
-25 dBm. The worst case is the 2 MHz spacing at -50 dBm. ``make twotone`` on
the transistors at commit 0b7fa75 read -23.06 to -22.31 dBm over both
spacings and levels, so the model reads 0.3 to 0.8 dB pessimistic
(``doc/linearity.rst``). Away from the band the model's response reads high,
because its gm and follower gain are those at 3.6 GHz.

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
  and the tail, at L = 2 um so that it does not follow the supply, keeps
  0.16 V above its Vdsat there at slow_cold (``make qctl``, schematic).
- Varactor type. The thesis used p+-to-n-well junction varactors with a
  C_max/C_min of 1.11 (section 3.1.4.4). With at most 1.2 V of reverse bias
  a junction gives even less, so the varactors here are inversion-mode NMOS
  in an isolated p-well with source, drain and body on ``vtune``. Their gate
  sits at the tank's common mode, which is VDD, so the control is referred
  to VDD and a setting held against VDD holds f0 as the supply moves. Such a
  varactor at its threshold loses through its channel, so the gates are
  0.2 um long (246 fingers of 5 um a half), which gave a Q of about 37 at the
  setting with the kit's RF model (``make varactor-rf``, before the fringe
  and the trimmed MIM moved the setting; not run again since).
- Tuning range. The thesis tuned f0 over about 150 MHz. Here 60 MHz is
  settable from 3.04 to 3.87 GHz at tt with the RC-extracted core, the RF
  model and the varactors' outer fringe (CI run at 4b0a38a), and from 3.04
  to 3.82 GHz at worst over the CI corners. The price is a steep C-V near the setting, so the
  control needs fine resolution, and a curved one, which sets much of the
  stage's IIP3.
