Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the
specification, its locked rows and the plan. They worked concrete cases by
hand and reported only faults they could show. The plan was changed as each
fix says and no limit was eased. This table keeps the result and says, for
each finding, what in this project covers it now.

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
     - Nothing yet. The layout step adds ``signoff/core.toml``. Listed as
       ``layout`` in ``signoff/pending``.
   * - 2
     - Tuning range at the crossings of MIM and oxide corners: with 3.3 to
       4.5 pF the low end reaches only about 3.46 GHz at ss with bcs caps.
     - major
     - Tank C range widened. The first cut has 3.0 to 4.8 pF per half at
       typical (varactor 380 um x 0.5 um per half, 2.3 pF MIM), from the C-V
       deck of ``make blocks`` on the schematic.
     - ``tune`` at tt, slow_cold and fast_hot in CI. The crossing runs
       outside CI (ss with bcs, ff with wcs) have not been run yet and come
       with the step that closes the corners.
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
     - Nothing yet. The fault comes with the model, which it must move.
       Listed in ``signoff/pending``.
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
     - Nothing yet. Comes with the ``model`` bench, listed in
       ``signoff/pending``.
   * - 10
     - CPU time with the extracted core, one device per varactor finger.
     - minor
     - Few varactor fingers per half, and one extracted ring30 run timed as
       soon as the core is drawn.
     - Nothing yet (the core is schematic). The README records the CI wall
       time of the schematic run.
