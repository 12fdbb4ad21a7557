# Q-enhanced 3.6 GHz bandpass stage on IHP SG13G2

This IP is a tunable second-order bandpass stage with gain for the receive path of a radio SoC. It runs from the SoC's 1.2 V supply (1.08 to 1.32 V, -40 to 85 C) and sets a 60 MHz bandwidth at 3.6 GHz with about 14.6 dB of gain ahead of the mixer (tt, transistors with the extracted core, from the sign-off run in the datasheet). An inductively degenerated cascode LNA drives a parallel LC tank, a cross-coupled NMOS pair cancels most of the tank loss (Q enhancement), and its tail current sets Q and bandwidth. Inversion-mode MOS varactors in an isolated p-well tune f0. A constant-gm bias feeds every block. The Q control turns vq into a current through an rppd, adds a floor that barely moves over the corners, and mirrors the sum into the tail, so that the pair keeps its gm, and the stage its Q, over supply and temperature. A differential source follower drives the mixer input (200 fF per side).

```
 inp/inn -> Cc -> Lg -> [lna] -> tankp/tankn -> [follower] -> outp/outn (200 fF each)
                        |  Ls        |  L tank, center tap at VDD
                        |            +-- [tank_core]: cross-coupled pair, tail, varactors, MIM (drawn)
 vq ------> [qctl] ---- itail -------+       ^ vtune (referred to VDD, 19 pF bypass to VDD)
 [bias] constant gm with start-up -> ilna, ifol, iq
```

The leaf cells are xschem schematics. The core, `tank_core` (the pair, its tail and the varactor bank), is drawn in Magic by `layout/tank_core.tcl` and signed off from its extracted netlist. A Verilog-A model of the whole stage, `model/resonator.va`, is built by OpenVAF and takes its parameters from block benches at each corner.

![tank_core as drawn](doc/tank_core_layout.png)

## Results

The datasheet, `doc/datasheet.rst`, holds the results table of the last whole sign-off run, the pins and operating conditions, the figures that the SoC's calibration needs, the model, and what the 1.2 V supply changed. Each figure there names the run that made it and whether it comes from the model, the schematic or the extracted core.

Every figure of the stage is simulated with `tank_core` extracted from its layout with resistance (`parasitics = "rc"`) and the other four leaves as schematics. One netlist writer (`qbpf/rfmode.py`) puts the kit's RF model (`rfmode=1`) on every extracted varactor finger, merges the 41 fingers of each row into one instance with `m=41` (12 instances for 492 fingers), adds back the outer gate fringe that the RF model leaves to the extraction and Magic does not extract (1.986 fF a finger, `doc/varactor_model.rst`), and gives every extracted wiring resistor a temperature coefficient of 3.5e-3/K. The stage benches and both benches of the core use it. Both supply pins are fed through 0.5 ohm and 1 nH, V_tune is driven from the `vdd` pin and vq from the `vss` pin, each through 10 kohm.

In the last whole run (`.ci/run` in a fresh clone of commit 4b0a38a on 2026-12-21, beside a copy of `shared/`, with an empty HOME) 562 tests passed and both configurations ended in `SIGNOFF PASS`, with both planted faults of the stage and the layout fault of the core caught. The 60 MHz setting gives 14.6 dB of gain at tt, 11.3 dB at slow_cold and 17.0 dB at fast_hot, 27.7 dB of rejection at 3.1 GHz at worst, and the stage takes 12.0 mW at tt. At every corner 60 MHz is settable at least from 3.04 to 3.82 GHz, with q_margin at least 0.18. With the controls held, the bandwidth stays within 56.3 to 62.7 MHz and f0 within 0.8 MHz of 3.6 GHz from 1.08 to 1.32 V. The model's peak gain agrees with the transistors' within 0.13 dB at every corner, with its pair within 3 % of the strength that the block benches measure. IIP3 on the model is -23.85 dBm at tt, which meets its stretch row, while the noise figure is missed (14.36 dB at slow_cold against 12 dB, in `signoff/pending`).

![60 MHz setting at three corners](doc/response_60mhz.png)

The drawn core has its own configuration, `signoff/core.toml`, with DRC (the kit's KLayout deck), LVS (Magic and netgen) and three rows: core_f0_top (the resonance of the extracted core with the lumped tank inductor at V_tune = 5 % of VDD, at least 3.75 GHz; 3.868 GHz at worst), and two rows of our own, tank_loss (the core's loss per half at 3.6 GHz with the tail off, at most 3 mS; 1.466 mS at worst) and merged_loss (tank_loss with the merged rows against every finger on its own at tt, at most 1 %; 0.31 %). Rows that are not met yet are listed in `signoff/pending`, which CI prints. Only a run whose last line is `SIGNOFF PASS` is signed off.

### CPU time

`.ci/run` prints the CPU time of the whole run (user plus system time of every process it waits for) and each command bench's share, from the `cpu_s` figure that every bench prints (`tools/cpu_table.py`). The run at 4b0a38a took 27.6 CPU minutes against a budget of 100 (aim 60), and 8 minutes of wall time on 8 cores. Two later whole runs of the same circuit and benches, at 4339eb5 and 8456a5a with the same figures, took 32.2 and 35.3 CPU minutes, so the count moves by some 25 % from run to run with the machine. The table is the first run's:

| Bench | Runs | CPU minutes | Share |
|---|---|---|---|
| ring30 | 3 | 5.5 | 20 % |
| model | 3 | 4.7 | 17 % |
| function | 3 | 4.4 | 16 % |
| tune | 3 | 3.4 | 12 % |
| ac60 (3 corners and 8 mismatch samples) | 11 | 3.3 | 12 % |
| noise | 3 | 1.0 | 3 % |
| ac60 under the cascode fault | 3 | 0.7 | 3 % |
| tank_loss | 3 | 0.6 | 2 % |
| supply | 1 | 0.5 | 2 % |
| power | 1 | 0.4 | 1 % |
| resonance | 3 | 0.3 | 1 % |
| everything else: packages, netlists, layout, model, tests, extraction, DRC, LVS, the plain decks | | 3.0 | 11 % |
| whole run | | 27.6 | 100 % |

A whole run at dc19ade, with every varactor finger on its own, was measured at 84 minutes of wall time and 393 CPU minutes. Merging the varactor rows (seven to eight times faster per stage simulation) and shorter trims did most of the difference. A trim now starts from prior slopes above the Q control's floor and holds vq until f0 is near, so it takes 3 to 9 sweeps instead of 10 to 22. Each AC run checks the operating point of its own sweep instead of solving a separate one, later points sweep 41 to 121 points around the last peak, and a run starts from the last operating point after V_tune steps of up to 0.1 V. One ngspice session per trim was measured and not taken, because ngspice solves every operating point of a session from scratch (`doc/design_review.rst`, finding 34).

## Runs outside CI

These runs are too long for CI, or need corners that CI does not cover. Each is a make target that runs `signoff sim` and keeps its result in `doc/`. Unless a row says otherwise, they were made on 2026-12-21 at commit 0b7fa75, which has the circuit of the CI run above, on the RC-extracted core with the RF model on its merged varactor rows and their fringe.

| Target | What it runs | Result |
|---|---|---|
| `make crossings` | ac60, tune and startup at six crossings of process, passives, supply and temperature | every locked row met at every crossing (`doc/crossings.rst`); q_margin, a row of our own, reads 0.045 and 0.070 at the hot, 1.08 V, wcs crossings, listed in `signoff/pending` |
| `make mismatch` | ac60 with 30 fixed-seed samples at tt | every sample met every row (`doc/mismatch.rst`) |
| `make merge-check` | tank_loss with merged rows against every finger at every corner | 0.31, 0.47 and 0.18 % at tt, slow_cold and fast_hot (`doc/varactor_model.rst`) |
| `make temperature` | the 60 MHz setting found at 27 C and 1.2 V at tt, ss and ff, then -40 to 85 C with both controls held, and with vq held and V_tune set again for 3.6 GHz; `tank_loss` at -40, 27 and 85 C at tt | 57.1 to 69.0 MHz with vq held, stable at every temperature; f0 moves -2.1 MHz/K with both controls held; the core's loss 1.457, 1.393 and 1.398 mS per half (`doc/temperature.rst`) |
| `make calibration` | tuning curve with vq held, and bandwidth against vq with f0 held at 3.6 GHz up to the onset of oscillation, at tt, slow_cold and fast_hot | tuning slopes -3.82, -4.72 and -3.37 GHz/V; bandwidth slopes -0.45, -0.50 and -0.46 MHz/mV; onset 120 to 134 mV of vq above the setting (`doc/calibration.rst`) |
| `make twotone` | two tones 10 MHz and 2 MHz apart at -50 and -45 dBm per tone, at tt, on the transistors and then on the model | transistors -23.06 to -22.31 dBm, model 0.3 to 0.8 dB lower (`doc/linearity.rst`; the model figures from the CI run) |
| `make touchstone` | the two-port parameters of the 60 MHz setting at tt, 2.9 to 4.4 GHz | `build/stage_60mhz_tt.s2p`, whose gain into the mixer load agrees with ac60's to 0.001 dB (run at 0b7fa75 with the bench of 98fda64, which takes ac60's even sweep) |
| `make qctl` | the Q control with the bias and the core's schematic: tail against vq, the least margin over Vdsat of every device at slow_cold, and the tail with vq held over temperature and supply | tail 1.366 to 1.442 mA from 1.08 to 1.32 V with vq held, the tail 0.16 V above its Vdsat at the slow_cold ceiling (schematic, run at d5aa8c2, whose DC circuit is that of 0b7fa75) |
| `make varactor-rf` | the extracted varactor fingers alone at the core's setting, with and without the kit's `rfmode=1`, at tt and slow_cold | not run again since the fringe and the trimmed MIM moved the setting; the last figures (Q of 37.6 and 32.4, before either) are in the datasheet |
| `make plots` | ac60 at three corners, ring30, supply and model at tt, temperature at tt | the PNGs in `doc/` were drawn by the target's plot commands from the CI run at 4b0a38a and `make temperature`; the target itself was not run |

## Open points

- The noise figure (stretch) is 14.36 dB at slow_cold and 12.86 dB at tt, because the tank takes only 12.5 % of the LNA's signal current. The varactor sections of the next step, with their coupling MIMs, are to lower the slope and the curvature at the setting so that the share can rise again.
- q_margin falls to 0.045 at ff and 0.070 at ss with wcs passives at 1.08 V and 85 C, at the lowest-f0 end of tune (V_tune at 95 % of VDD, f0 near 3.0 GHz). The Q control's gain at the top of its range must rise without steepening the bandwidth slope at the setting.
- With both controls held f0 drifts -2.1 MHz/K at tt (`make temperature`), because the setting sits on the steep part of one varactor step. The SoC must follow it with V_tune until the sections at offsets flatten the curve.
- A merged varactor row sends the well current of its 41 fingers through one piece of the extracted p-well, so merged_loss grows as the setting falls toward the bottom of V_tune (0.47 % at slow_cold today).

## Setting up and running

The project needs the tools of this machine on `PATH`: ngspice, xschem, Magic, KLayout, OpenVAF, `signoff` (the project's sign-off command, installed separately) and Python 3 with pip, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). On a fresh machine two commands do all the set-up:

```
make main     # installs the Python packages, builds the netlists, the drawn core and the model, runs the 60 MHz setting at typical
make test     # installs the Python packages and runs the tests of the measurement code
```

`make main` prints f0, bandwidth, gain, rejection and S11 of the 60 MHz setting and then the power. `make merge-check` compares the merged varactor rows with every finger at every corner. `make signoff` runs `signoff run` on `signoff/resonator.toml` and `signoff/core.toml`, every corner. Only a run whose last line is `SIGNOFF PASS` is signed off. `make results RUN="..."` then writes the datasheet's results tables from that run. `make layout` draws the core into `build/layout/`, and `make layout-png` remakes its picture. `make blocks` runs the block decks (the junction areas that the kit gives the devices, and the varactor bank's C-V at 1.08 and 1.32 V), `make qctl` the Q control's block decks, and `make model` compiles the Verilog-A model into `build/model/`. The runs outside CI are in the table above. CI runs `.ci/run`, which installs the packages, builds the netlists, the layout and the model, runs the tests and runs signoff on both configurations in a fresh clone.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the leaf cells `lna`, `tank_core`, `follower`, `bias`, `qctl` |
| `layout/` | the Magic script that draws `tank_core` |
| `model/` | the Verilog-A model of the stage |
| `spice/` | the stage `resonator`, with the LNA's input network (`front_end`) and the network on vtune (`tune_network`) as subcircuits of their own, and the lumped inductor models (Q = 10 at 3.6 GHz) |
| `benches/` | the signoff benches (`tune`, `ac60`, `supply`, `ring30`, `power`, `noise`, `function`, `model` and the core's `resonance` and `tank_loss` as Python command benches, `startup` as a deck), the benches outside CI (`temperature`, `twotone`, `tuning`, `qsweep`, `touchstone`, `varactor_rf`, and `benches/offline.toml`), the varactor finger study (`varactor_finger.py`) and the block decks, among them the Q control's (`qctl_*.sp`) |
| `qbpf/` | measurement code: AC figures, the trim search, the tune search, DFT, envelope, intermodulation and two-tone runs, noise figure, the stage deck, the extracted core with its RF model, merged rows, fringe and wiring coefficient (`rfmode`), the stage with no current into the tail for the model's tank (`tailoff`), the core's loss (`tankloss`), the model's fits and deck, calibration, drift, two-port conversion |
| `tools/` | the plot scripts, the CPU table of a sign-off run, the table writers of the sign-off results, the crossing, mismatch and calibration runs, the IIP3 comparison, and the wiring resistance of the extracted core |
| `tests/` | tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the design failures, the results of the runs outside CI, plots |
