Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the
specification, its locked rows and the plan. They worked concrete cases by
hand and reported only faults they could show. The plan was changed as each
fix says and no limit was eased. This table keeps the result and says, for
each finding, what in this project covers it now. Findings 11 to 17 came
from a second round, on the first cut's netlists and the revised plan for
temperature, linearity, layout and the model. Findings 18 to 23 came from a
third round on the signed-off stage, read as it will be built (Magic's RC
extraction of the core and the kit's RF model on its varactors), and 24 to 28
from the review of the plan revised after it. Findings 29 to 33 came from a
fourth round on the tank as built, with the core RC-extracted and the RF model
on every varactor finger, and 34 to 38 from the review of the plan revised
after it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The drawn core needs a configuration of kind analog for DRC, LVS and
       extraction, and no locked limits file of that kind exists, so
       ``signoff run signoff/core.toml`` would fail its lock check.
     - blocker
     - A locked ``core.limits.toml`` with one row on the core alone comes
       with the layout step.
     - ``signoff run signoff/core.toml`` (lock check, drc, lvs, pex and
       core_f0_top) in CI.
   * - 2
     - Tuning range at the crossings of MIM and oxide corners: with 3.3 to
       4.5 pF the low end reaches only about 3.46 GHz at ss with bcs caps.
     - major
     - Tank C range widened. The first cut has 3.0 to 4.8 pF per half at
       typical (varactor 380 um x 0.5 um per half, 2.3 pF MIM), from the C-V
       deck of ``make blocks`` on the schematic.
     - ``tune`` at tt, slow_cold and fast_hot in CI, and ``make crossings``
       outside CI at the six crossing corners (``doc/crossings.rst``). On
       the extracted core the tank MIM was trimmed to 2.15 pF per half to
       keep f0_high above 3.75 GHz at ff with wcs passives.
   * - 3
     - Varactor body on the substrate: V_sb moves with VDD, and f0 moves
       12 to 17 MHz over 1.2 to 1.32 V against the 15 MHz limit.
     - major
     - Varactors in the isolated p-well (``isolbox``) with source, drain and
       body on ``vtune`` and the n-ring on VDD.
     - ``supply`` (supply_f0) in CI, and the C-V deck
       ``benches/varactor_cv.sp`` (``make blocks``), which finds the bank's
       capacitance at 1.08 and 1.32 V within 0.003 % of each other.
   * - 4
     - Q control range at the ends of the tuning range: at fast_hot near
       4 GHz the tail floor is too high for 60 MHz, at slow_cold near
       3.3 GHz the ceiling is within 4 %.
     - major
     - The first cut steers the whole of ``iq`` into the tail mirror at the
       top of vq. ``tune`` searches inward from each end for the outermost
       V_tune with a 60 MHz setting.
     - ``tune`` at fast_hot and slow_cold in CI.
   * - 5
     - Trim convergence: bisection on each control needs 32 to 42 sweeps
       against a cap of 40.
     - major
     - Secant steps on both controls with kept brackets, tolerances 0.5 MHz
       and 0.3 MHz, at most 60 sweeps, count printed.
     - ``tests/test_trim.py`` on an analytic second-order model, and the
       sweep count that ``ac60`` prints at every corner and mismatch sample.
   * - 6
     - The planned model-moving fault (varactor bodies to VSS) is absorbed by
       the trim and later sits in the drawn cell.
     - major
     - The tank cascode in ``lna`` given a quarter of its fingers instead.
     - ``tests/faults/lna_cascode_quarter.patch`` (C1 and C2 at 3 um, one
       finger), a ``[[fault]]`` that fails gain through ``ac60`` in CI. The
       ``model`` bench on a patched copy at tt printed an LNA transconductance
       of 1.340 mS against 4.938 mS as built, and a transistor gain of
       3.30 dB against 14.63 dB (``signoff sim signoff/resonator.toml model
       --corner tt`` on each, extracted core, 2026-12-20, outside CI).
   * - 7
     - ring30's late window holds about 21 uV and the coupling capacitors'
       drift adds 6 to 13 % to a peak-to-peak reading.
     - major
     - ring_setting takes the AC bandwidth of the trim. The decay ratio
       uses the envelope demodulated at f0 over whole periods, with tighter
       reltol and vntol.
     - ``ring30`` at every corner, ``tests/test_envelope.py`` on a decaying
       sine with a drift.
   * - 8
     - The start-up benches compare the bias with itself, so a start-up
       branch that never turns off still reads a ratio of 1.
     - minor
     - Locked row startup_off: start-up current over loop current after
       start, at most 0.02.
     - ``startup`` (residual_ratio) at every corner.
   * - 9
     - The model's IIP3 rests on a compression figure that no block bench
       measures.
     - minor
     - Large-signal block benches of the pair, the LNA and the follower, and
       the model bench compares the -40 dBm tone gain with the small-signal
       gain.
     - The ``model`` bench at every corner in CI: the pair's DC transfer to
       200 mV at the setting's tail, the follower's DC transfer, and the
       transistors' -40 dBm tone gain against their small-signal gain
       (``compression_db``), beside the model's. The LNA's own compression
       has no block bench. The model leaves it out, and the IIP3
       comparison under finding 14 bounds what it can add.
   * - 10
     - CPU time with the extracted core, one device per varactor finger.
     - minor
     - Few varactor fingers per half, and one extracted ring30 run timed as
       soon as the core is drawn.
     - One extracted ring30 run at tt took 4 min 44 s of wall time on one
       core (152 varactor fingers as separate devices). The README records
       the CI wall time with the extracted core.
   * - 11
     - Q over temperature: with vq held at its 27 C setting, the first
       ``qctl`` steered 65 % of ``iq`` into the tail at -40 C and 30 % at
       85 C, so the band went from near oscillation when cold to twice its
       width when hot.
     - major
     - ``qctl`` rebuilt: the tail is a fixed share of ``iq`` (the difference
       of two sinks) plus 2 (vq - Vref) / RD, with Vref made flat by
       weak-inversion diodes under an rppd (``doc/failures.rst``, Q drifted
       with temperature).
     - ``make temperature`` at tt, ss and ff and 1.2 V on the extracted
       core, with vq held from the 27 C setting and V_tune set again:
       stable at all five temperatures (``doc/temperature.rst``). The
       supply row in CI.
   * - 12
     - A plain copy of ``iq`` over-corrects, because the loop holds the gm
       of its L = 2 um devices and the pair is L = 0.13 um.
     - major
     - Half of the tail at the 60 MHz setting follows ``iq`` and half is
       flat. Trimming the first cut at -40, 27 and 85 C showed that the pair
       needs 31 % more tail over the range while ``iq`` rises 73 %.
     - The same ``make temperature`` run.
   * - 13
     - IIP3 of the first cut is about -29 dBm on the transistors, short of
       the -25 dBm stretch, and a larger pair overdrive costs tail headroom
       at slow_cold.
     - major
     - Two-tone runs showed that the varactors' C-V curve and the beat on
       vtune, not the pair, set IIP3, so the pair was left as it was. A
       19 pF bypass from vtune to VDD and a tank cascode of 12 instead of
       16 um (12.5 % of the signal current into the tank) raise IIP3 from
       -29.5 to -25.5 dBm (worse spacing and level), at the cost of 3 dB of
       gain and the noise-figure stretch row (``doc/failures.rst``, IIP3
       short of the stretch figure).
     - ``make twotone`` at tt (tones 10 MHz and 2 MHz apart, two levels
       5 dB apart). The gain and noise rows at slow_cold in CI.
   * - 14
     - The model's IIP3 can read optimistic, because a memoryless fit of
       the pair misses the varactors' C-V curve.
     - major
     - The two-tone runs at 2 and 10 MHz spacing separate the mechanisms
       on the transistors. The model keeps the C-V curve in its charge,
       and its two-tone is printed beside the transistors'.
     - The ``model`` bench's two-tone at tt in CI (row iip3), and ``make
       twotone``, which runs it beside the transistors' and prints the
       difference. The mechanism the first model missed was the curvature
       of the core's capacitance at the setting (design failures, "Model
       IIP3 optimistic").
   * - 15
     - The drawn core can't be checked with an ``isolbox`` in its
       schematic, and the kit's deep n-well generator alone fails nmosi.b
       and nmosi.d.
     - blocker
     - The isolbox moved into ``spice/resonator.sp``, sized as the drawn
       deep n-well (84.08 um by 18.34 um). The layout script paints the
       deep n-well 0.3 um wider than the generator on every side, and
       ``make layout`` stops when the two sizes differ.
     - ``signoff run signoff/core.toml`` (drc and lvs) in CI.
   * - 16
     - A capacitance-ratio row on the core guards the width of the range
       but not its position.
     - major
     - The core's row is its resonance with the tank inductor at V_tune =
       5 % of VDD, and the stage's f0 rows run on the extracted core.
     - core_f0_top in ``signoff/core.toml`` and f0_high in
       ``signoff/resonator.toml``, both on the extracted core. The drawn
       wiring (376 fF) lowered the stage's top by about 3.4 %, and the tank
       MIM was trimmed for it.
   * - 17
     - Fewer, wider varactor fingers add gate resistance that no
       simulation holds.
     - major
     - Fingers stay at 5 um (76 per half), with the gate contacted at both
       ends.
     - Every stage bench and ``tank_loss`` put the kit's ``rfmode=1`` on
       each extracted varactor finger (one device a finger). The first
       reading of ``make varactor-rf``, on the schematic's one device of 76
       fingers, blamed the model's fixed gate term (RGO, 40 ohm an
       instance), which on that form is not divided by the finger count; on
       the extracted fingers the loss is 85 % channel resistance (finding
       19). ``make varactor-rf`` now runs the extracted fingers.
   * - 18
     - The tank's wiring resistance was in no signed-off figure: 6.4 ohm to
       the MIM plates, 12 to 14 ohm to the varactor gates and 33 ohm to the
       pair's gates, about 35 mS per half at 3.6 GHz, and ``ac60`` with the
       RC core found no setting.
     - blocker
     - Core redrawn with the tank nets on the top metals, the MIM against
       the pair, via grids and varactor gates fed from both ends; extracted
       with ``parasitics = "rc"`` in both configurations.
     - ``tank_loss`` (at most 3 mS per half, a row of our own in
       ``signoff/core.toml``) and every stage row on the RC core. The port
       now sees 0.010 ohm to the MIM plates, 0.073 ohm to the varactor
       gates and 0.90 ohm to the pair's gates (``doc/wiring.rst``).
   * - 19
     - The varactors' channel loss was in no signed-off figure (Q of about
       6 at the setting with ``rfmode=1`` on 0.5 um fingers).
     - major
     - Varactors at L = 0.2 um, 246 fingers of 5 um per half, chosen by a
       finger study (``benches/varactor_finger.py``); ``rfmode=1`` on every
       extracted finger in the one place where the stage decks are written
       (``qbpf/stage.py`` through ``qbpf/rfmode.py``), with a test that
       fails when no finger gets it or a multi-finger device would.
     - ``tank_loss`` (1.58 to 1.63 mS per half at the CI corners, of which
       about 1.1 to 1.2 mS is the varactors) and every stage row.
   * - 20
     - The Q control had no headroom at slow_cold and its ceiling was 60 %
       above the setting.
     - major
     - ``qctl`` redesigned: a follower on vq into an rppd, sensed and
       mirrored into the tail, a threshold current for the floor, and a
       second follower that adds the ceiling near the top of vq.
     - ``make qctl`` (tail against vq and the least margin over Vdsat of
       every device at slow_cold, at least 65 mV) and ``q_margin`` from
       ``tune`` at every corner (a row of our own, at least 0.15).
   * - 21
     - vq packed its range into 100 mV (1.5 MHz/mV) and both controls were
       referred to an ideal ground.
     - major
     - The tail's range spread over the vq span (2.2 to 3.2 mA/V over the
       settings); every stage deck feeds vss through 0.5 ohm and 1 nH and
       drives V_tune from the vdd pin and vq from the vss pin.
     - Every stage bench (``qbpf/stage.py``). The last sweeps of the trims
       in the sign-off run at 941153b give 0.46 to 0.48 MHz per mV of vq at
       the setting. ``make calibration`` prints the same slope, but has not
       been run again with the redrawn core.
   * - 22
     - f0 drifts -1.96 MHz/K with both controls held, because the setting
       sits on one varactor step.
     - major
     - Sections at offsets (Tuning curve).
     - The next step's. Not built yet.
   * - 23
     - The stretch rows trade against each other through the C-V
       curvature at the setting.
     - major
     - Cancel the curvature with the sections, then raise the LNA's share.
     - The next step's. Both stretch rows stay printed.
   * - 24
     - The wiring budget did not add up to the core's 3 mS.
     - major
     - Targets of 0.15 ohm to the MIM and 0.2 ohm to the varactors.
     - ``tools/wiring_resistance.py`` on the RC extraction and the script's
       hand figures, compared in ``doc/wiring.rst``; ``tank_loss``.
   * - 25
     - With the real loss the tail's ceiling at slow_cold sits in triode
       with the first cut's pair and tail.
     - major
     - Pair twice as wide (96 um), tail 256 um, at L = 0.5 um first and
       at L = 2 um since the tail was found to follow the supply.
     - ``make qctl`` headroom deck at slow_cold with vq at 0.95 VDD: the
       tail 160 mV above its Vdsat, the pair 465 mV, the mirror's input
       235 mV.
   * - 26
     - The core's loss moves with temperature, and Magic's resistors carry
       no temperature coefficient.
     - major
     - Every extracted wiring resistor gets TC1 of 3.5e-3/K in the stage
       and core decks; the core's loss kept well under its budget.
     - ``tank_loss`` at each corner's temperature, and at -40, 27 and 85 C
       at tt in ``make temperature``; the bandwidth with vq held from the
       27 C setting over -40 to 85 C at tt, ss and ff
       (``doc/temperature.rst``).
   * - 27
     - Neither planned source of the varactor offsets keeps DC current out
       of vtune.
     - major
     - AC-coupled section gates, or offsets fed by at most 0.5 uA.
     - The next step's. Not built yet.
   * - 28
     - CPU time: the RC core with the RF model makes each sweep five times
       as long.
     - major
     - Coarse-then-fine sweeps in one run under KLU, operating points
       started with gmin stepping, ``tune`` seeded from the nearest setting.
     - CPU minutes of the whole ``.ci/run``, printed in the README.
   * - 29
     - CPU time: with the RF model on 492 separate varactor fingers the
       whole ``.ci/run`` took 74 minutes of wall time on 8 cores, and one
       ``ring30`` at tt 16.7 minutes.
     - blocker
     - The writer merges the fingers of each row (one gate node, drain,
       source and body on the same nets) into one instance with ``m``; the
       operating-point retries start with source stepping.
     - ``merged_loss``, a row of our own in ``core.toml``: ``tank_loss``
       with merged rows against every finger at tt, at most 1 %, and
       ``make merge-check`` at every corner (0.31, 0.47 and 0.18 % at tt,
       slow_cold and fast_hot). The whole ``.ci/run`` at 4b0a38a took 27.6
       CPU minutes and 8 minutes of wall time, and 32.2 and 35.3 CPU
       minutes at 4339eb5 and 8456a5a; its CPU minutes and each bench's
       share are in the README.
   * - 30
     - The two kit models give two varactor banks: the RF model with
       ``pre_layout=0`` drops the gate's outer fringe, so the locked
       resonance row and the stage rows saw different capacitances.
     - major
     - ``resonance`` runs through the same writer as the stage. Magic's
       rules for the kit hold no poly to diffusion coupling, so the writer
       puts the default card's fringe back, 1.986 fF per finger.
     - ``doc/varactor_model.rst``: core_f0_top 3.918, 3.868 and 3.961 GHz
       on the RF model with the fringe against 3.988, 3.934 and 4.037 GHz
       on the default model, and the tuning ends from ``tune``, in the CI
       run at 4b0a38a. The fringe cost the top of the range at ff with wcs
       MIM, which the trimmed MIM restored (``make crossings``).
   * - 31
     - The tail follows the supply: the supply row read 49.8 to 69.7 MHz.
     - major
     - Tail mirror at L = 2 um with its width kept (L = 1 um at twice the
       width took the spread only from 11.2 to 9.4 %).
     - ``supply`` at tt: 56.3 to 62.7 MHz and f0 within 0.8 MHz in the CI
       run at 4b0a38a; ``make qctl`` (tail 1.366 to 1.442 mA from 1.08 to
       1.32 V with vq held); ``make crossings`` at 1.08 and 1.32 V, where
       every locked row is met and q_margin is not (``signoff/pending``).
   * - 32
     - The model's tank was measured with the Q control's floor current
       on, so its pair was scaled by about 0.5 in the trim.
     - major
     - The model bench measures the tank with no current into the tail
       mirror.
     - ``model`` at every corner prints ``model_pair_scale``: 0.988, 1.014
       and 0.973 at tt, slow_cold and fast_hot in the CI run at 4b0a38a,
       with ``model_gain`` at most 0.13 dB and the model's IIP3 -23.85 dBm,
       0.3 to 0.8 dB below the transistors' in ``make twotone``.
   * - 33
     - The stretch rows can't both be met by moving the LNA's share alone.
     - major
     - Coupling MIMs of the varactor sections (Tuning curve).
     - The tuning curve's step, not built yet. Both stretch rows stay
       printed and pending.
   * - 34
     - Merging alone does not close the CPU budget: 32 full trims of 10 to
       20 sweeps a sign-off.
     - major
     - Trims start from prior slopes above the Q control's floor and hold
       vq until f0 is within 30 MHz; one operating point an AC run;
       later points are one sweep of 41 to 121 points around the last
       peak; operating points start from the last one after V_tune steps
       of up to 0.1 V. One ngspice session per trim was measured and not
       taken: ngspice solves every operating point of a session from
       scratch (330 gmin iterations, 1 s at tt), while a new run from the
       last point's ``.nodeset`` loads in 1.1 s and converges in 6
       iterations.
     - CPU minutes of the whole ``.ci/run`` and of each bench in the
       README (27.6 CPU minutes at 4b0a38a, trims of 3 to 9 sweeps);
       ``sweeps`` and ``cpu_s`` printed by every trimmed bench.
   * - 35
     - No fixed MIM covers both crossings with coupling MIMs at three times
       the setting's capacitance.
     - major
     - Ratio defined against the section's C_max (Tuning curve).
     - The tuning curve's step, not built yet.
   * - 36
     - The coupling MIMs' bottom plates couple to the substrate on an
       ideal node.
     - major
     - Bottom plates on the section side, Metal1 shields to vss (Tuning
       curve).
     - The tuning curve's step, not built yet.
   * - 37
     - The writer found varactors by drain, source and body on ``vtune``
       and would have merged by gate node alone.
     - minor
     - Varactors found by their body on the isolated well; fingers merged
       only where all four terminal nets agree.
     - ``tests/test_rfmode.py``: the drawn bank merges to its 12 rows and
       492 fingers; fingers on another channel net or of another size stay
       apart. Every stage and core bench checks the count against the
       schematic.
   * - 38
     - A merged row's mismatch draw was said to overstate the bank's
       mismatch sixfold.
     - minor
     - The kit divides the threshold and mobility sigmas by the square
       root of m times the area; only the width and length draws are
       overstated.
     - ``doc/mismatch.rst``.
