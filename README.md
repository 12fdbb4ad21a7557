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

Every figure of the stage is simulated with `tank_core` extracted from its layout with resistance (`parasitics = "rc"`), the kit's RF model (`rfmode=1`) on each of its 492 varactor fingers, a temperature coefficient of 3.5e-3/K on every extracted wiring resistor, and the other four leaves as schematics. Both supply pins are fed through 0.5 ohm and 1 nH, V_tune is driven from the `vdd` pin and vq from the `vss` pin, each through 10 kohm.

In the last whole run (`.ci/run` in a fresh clone of commit 71dad43 on 2026-12-21, every corner) every binding row and both rows of our own are met, and both configurations end in `SIGNOFF PASS`. The 60 MHz setting gives 14.6 dB of gain at tt, 11.3 dB at slow_cold and 17.0 dB at fast_hot, 27.7 dB of rejection at 3.1 GHz at worst, and the stage takes 12.0 mW at tt. At every corner 60 MHz is settable at least from 3.16 to 4.05 GHz, with q_margin at least 0.22. The model's peak gain agrees with the transistors' within 0.14 dB at every corner. The two stretch rows are missed: the noise figure (14.5 dB at slow_cold against 12 dB) and IIP3 on the model (-25.7 dBm against -25 dBm). The whole `.ci/run` took about 74 minutes of wall time on 8 cores, 61 of them in the stage's spec check with the cores busy most of the time; its CPU minutes were not counted exactly.

![60 MHz setting at three corners](doc/response_60mhz.png)

The drawn core has its own configuration, `signoff/core.toml`, with DRC (the kit's KLayout deck), LVS (Magic and netgen), core_f0_top (the resonance of the extracted core with the lumped tank inductor at V_tune = 5 % of VDD, at least 3.75 GHz) and tank_loss, a row of our own: the core's loss per half at 3.6 GHz with the tail off, at the V_tune where it resonates with the tank inductor, at most 3 mS. The port sees 0.010 ohm to the MIM plates, 0.073 ohm to the varactor gates and 0.90 ohm to the pair's gates (`doc/wiring.rst`). Rows that are not met yet are listed in `signoff/pending`, which CI prints. Only a run whose last line is `SIGNOFF PASS` is signed off.

## Runs outside CI

These runs are too long for CI, or need corners that CI does not cover. Each is a make target that runs `signoff sim` on `benches/offline.toml` (the stage as signed off, plus the crossing corners) and keeps its result in `doc/`. The redrawn core with the RF model makes every run several times longer than with the first core, and not all of them have been made again yet; the table says which.

| Target | What it runs | Result |
|---|---|---|
| `make temperature` | the 60 MHz setting found at 27 C and 1.2 V at tt, ss and ff, then -40 to 85 C with both controls held, and with vq held and V_tune set again for 3.6 GHz; `tank_loss` at -40, 27 and 85 C at tt | 59.6 to 67.0 MHz with vq held, stable at every temperature; f0 moves about -1.7 MHz/K with both controls held; the core's loss 1.67, 1.58 and 1.58 mS per half (`doc/temperature.rst`, 2026-12-21, RC core with the RF model) |
| `make varactor-rf` | the extracted varactor fingers alone at the core's setting, with and without the kit's `rfmode=1`, at tt and slow_cold | 1.21 mS per half at tt and 1.33 mS at slow_cold with the RF model (Q of 37.6 and 32.4), 0.12 and 0.11 mS without it, at the V_tune where the core resonates at 3.6 GHz (2026-12-21, RC-extracted core) |
| `make qctl` | the Q control with the bias and the core's schematic: tail against vq, the least margin over Vdsat of every device at slow_cold, and the tail with vq held over temperature and supply | floor 0.34 to 0.65 mA and ceiling 2.6 to 4.7 mA at 0.95 VDD over the CI corners, 2.2 to 3.2 mA/V over the settings, every device at least 65 mV above Vdsat at slow_cold (schematic, 2026-12-21) |
| `make calibration` | tuning curve with vq held, and bandwidth against vq with f0 held at 3.6 GHz up to the onset of oscillation, at tt, slow_cold and fast_hot | not run again with the redrawn core: `doc/calibration.rst` and its plots still show the first core (2026-12-20). The bandwidth slope at the setting, from the last sweeps of the trims in the sign-off run, is 0.46, 0.48 and 0.48 MHz per mV of vq at tt, slow_cold and fast_hot |
| `make plots` | ac60 at three corners, ring30, supply and model at tt, temperature at tt | the PNGs in `doc/` were drawn by the target's plot commands from the outputs of the sign-off run at 941153b (same circuit and benches as 71dad43) and of `make temperature`; the target itself was not run again |
| `make touchstone` | the two-port parameters of the 60 MHz setting at tt, 2.9 to 4.4 GHz | not run again with the redrawn core |
| `make twotone` | two tones 10 MHz and 2 MHz apart at -50 and -45 dBm per tone, at tt, on the transistors and then on the model | not run again: each of its four 500 ns transients would take hours with the RF model on 492 fingers. The last run, on the first core, is in `doc/linearity.rst` |
| `make crossings` | ac60, tune and startup at six crossings of process, passives, supply and temperature | not run again with the redrawn core: `doc/crossings.rst` holds the first core's run |
| `make mismatch` | ac60 with 30 fixed-seed samples at tt | not run again with the redrawn core: `doc/mismatch.rst` holds the first core's run; CI's 8 samples cover the redrawn one |

## Open points

- CPU time. The stage's spec check alone took 61 minutes of wall time on 8 busy cores in the last run, so the whole `.ci/run` is several times over the budget of 100 CPU minutes (aim 60). The varactors' RF model adds about 40 internal nodes to each of the 492 fingers, so every operating point takes seconds (tens of seconds at slow_cold when gmin stepping is needed) and each nanosecond of a transient more than 5 s. The three transients a corner (`ring30`, `function` and the model bench's tone) and the trims dominate: one `ring30` run at tt in the last CI run took 16.7 minutes with all eight cores busy, a 10-sweep trim in 3.8 minutes and its 62 ns transient in 12.9 minutes. A later machine with 2 cores would need several hours of wall time, past CI's 120 minutes, so cutting the CPU time is the next step before any other work.
- The model bench measures the tank's own loss from a stage sweep with vq at zero, where the present Q control still gives about 0.4 mA of tail. The model's pair is then scaled by about 0.5 in its trim. Its peak gain still agrees with the transistors' (model_gain), but its IIP3 rests on that scaled pair (design failures, "Model's tank measured at the Q control's floor").
- The noise figure (stretch) is 14.5 dB at slow_cold and 13.0 dB at tt, and IIP3 (stretch) on the model is -25.7 dBm at tt. Both wait for the varactor sections of the next step, which move the setting off the varactor step, and `make twotone` has not been run again with the redrawn core.
- With both controls held f0 drifts about -1.7 MHz/K at tt (`make temperature`), because the setting sits on the steepest part of one varactor step. The SoC must follow it with V_tune. The next step spreads the bank over sections at offsets.

## Setting up and running

The project needs the tools of this machine on `PATH`: ngspice, xschem, Magic, KLayout, OpenVAF, `signoff` (the project's sign-off command, installed separately) and Python 3 with pip, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). On a fresh machine two commands do all the set-up:

```
make main     # installs the Python packages, builds the netlists, the drawn core and the model, runs the 60 MHz setting at typical
make test     # installs the Python packages and runs the tests of the measurement code
```

`make main` prints f0, bandwidth, gain, rejection and S11 of the 60 MHz setting and then the power. `make signoff` runs `signoff run` on `signoff/resonator.toml` and `signoff/core.toml`, every corner. Only a run whose last line is `SIGNOFF PASS` is signed off. `make results RUN="..."` then writes the datasheet's results tables from that run. `make layout` draws the core into `build/layout/`, and `make layout-png` remakes its picture. `make blocks` runs the block decks (the junction areas that the kit gives the devices, and the varactor bank's C-V at 1.08 and 1.32 V), `make qctl` the Q control's block decks, and `make model` compiles the Verilog-A model into `build/model/`. The runs outside CI are in the table above. CI runs `.ci/run`, which installs the packages, builds the netlists, the layout and the model, runs the tests and runs signoff on both configurations in a fresh clone.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the leaf cells `lna`, `tank_core`, `follower`, `bias`, `qctl` |
| `layout/` | the Magic script that draws `tank_core` |
| `model/` | the Verilog-A model of the stage |
| `spice/` | the stage `resonator`, with the LNA's input network (`front_end`) and the network on vtune (`tune_network`) as subcircuits of their own, and the lumped inductor models (Q = 10 at 3.6 GHz) |
| `benches/` | the signoff benches (`tune`, `ac60`, `supply`, `ring30`, `power`, `noise`, `function`, `model` and the core's `tank_loss` as Python command benches, `startup` and `resonance` as decks), the benches outside CI (`temperature`, `twotone`, `tuning`, `qsweep`, `touchstone`, `varactor_rf`, and `benches/offline.toml`), the varactor finger study (`varactor_finger.py`) and the block decks, among them the Q control's (`qctl_*.sp`) |
| `qbpf/` | measurement code: AC figures, the trim search, the tune search, DFT, envelope, intermodulation and two-tone runs, noise figure, the stage deck, the extracted core with its RF model and wiring coefficient (`rfmode`), the core's loss (`tankloss`), the model's fits and deck, calibration, drift, two-port conversion |
| `tools/` | the plot scripts, the table writers of the sign-off results, the crossing, mismatch and calibration runs, the IIP3 comparison, and the wiring resistance of the extracted core |
| `tests/` | tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the design failures, the results of the runs outside CI, plots |
