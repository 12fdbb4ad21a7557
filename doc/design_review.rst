Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the
specification, its locked rows and the plan. They worked concrete cases by
hand and reported only faults they could show. The plan was changed as each
fix says and no limit was eased. This table keeps the result and says, for
each finding, what in this project covers it now. Findings 11 to 17 came
from a second round, on the first cut's netlists and the revised plan for
temperature, linearity, layout and the model.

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
     - ``make temperature`` at tt and 1.2 V on the extracted core: with vq
       held and V_tune set again, 69.1, 60.6, 59.9, 62.5 and 66.7 MHz at
       -40, 0, 27, 55 and 85 C, all stable. The supply row in CI.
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
     - ``make varactor-rf`` (schematic, tt, V_tune 0.3 V, tail off): the
       kit's ``rfmode=1`` raises the tank's loss from 8.90 to 23.72 mS per
       half. Almost all of it is the model's fixed gate-contact term (RGO,
       40 ohm an instance, not divided by the finger count). With RGO at
       zero the distributed gate resistance of the 5 um fingers adds
       0.4 mS, as planned. In an exploration run on the extracted netlist,
       with one device a finger, ``rfmode=1`` adds 4.9 mS per half. The
       signed-off runs leave
       ``rfmode`` off. Whether the 40 ohm term applies to fingers contacted
       at both ends is open, and the README lists it.
