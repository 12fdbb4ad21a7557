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

In the last whole run (`.ci/run` in a fresh clone of commit f5a90b7 on 2026-12-20, extracted core, every corner) every binding row is met and both configurations end in `SIGNOFF PASS`. The 60 MHz setting gives 14.6 dB of gain at tt and 11.3 dB at slow_cold, 27.7 dB of rejection at 3.1 GHz at worst, and the stage takes 12.3 mW at tt. The model's peak gain agrees with the transistors' within 0.13 dB at every corner. The two stretch rows are missed: the noise figure (14.5 dB at slow_cold against 12 dB) and IIP3 on the model (-25.4 dBm against -25 dBm). The whole `.ci/run` took 14 min 23 s of wall time on 8 cores.

![60 MHz setting at three corners](doc/response_60mhz.png)

The drawn core has its own configuration, `signoff/core.toml`, with DRC (the kit's KLayout deck), LVS (Magic and netgen) and core_f0_top, the resonance of the extracted core with the lumped tank inductor at V_tune = 5 % of VDD. Rows that are not met yet are listed in `signoff/pending`, which CI prints. Only a run whose last line is `SIGNOFF PASS` is signed off.

## Runs outside CI

These runs are too long for CI, or need corners that CI does not cover. Each is a make target that runs `signoff sim` on `benches/offline.toml` (the stage as signed off, plus six crossing corners) and keeps its result in `doc/`. All were made on 2026-12-20 with the extracted core.

| Target | What it runs | Result |
|---|---|---|
| `make temperature` | the 60 MHz setting found at tt, 1.2 V, 27 C, then -40 to 85 C with both controls held, and with vq held and V_tune set again for 3.6 GHz | 60.1 to 70.0 MHz with vq held, stable at every temperature; f0 moves about -2 MHz/K with both controls held (`doc/temperature.rst`) |
| `make calibration` | tuning curve with vq held, and bandwidth against vq with f0 held at 3.6 GHz up to the onset of oscillation, at tt, slow_cold and fast_hot | tuning slope -3.34, -4.53 and -2.37 GHz/V at the 60 MHz setting; oscillation 41 to 46 mV of vq above it (`doc/calibration.rst`) |
| `make plots` | ac60 at three corners, ring30, supply and model at tt, temperature at tt | the PNGs in `doc/` that the datasheet shows; f0 drift -1.96 MHz/K and +12.4 MHz/V with the controls held |
| `make touchstone` | the two-port parameters of the 60 MHz setting at tt, 2.9 to 4.4 GHz | `build/stage_60mhz_tt.s2p` (not committed), checked against ac60's gain |
| `make twotone` | two tones 10 MHz and 2 MHz apart at -50 and -45 dBm per tone, at tt, on the transistors and then on the model (`model` bench), side by side | IIP3 -24.95 to -25.49 dBm on the transistors and -24.75 to -25.38 dBm on the model, at most 0.21 dB apart, IM3 slopes 2.8 to 2.9 (`doc/linearity.rst`) |
| `make crossings` | ac60, tune and startup at ss with bcs passives and 1.08 V, -40 C; ff with wcs at 1.08 V and 1.32 V, 85 C; ss with wcs at 1.08 V, 85 C; sf and fs at 1.2 V, 27 C | every row met, highest f0 down to 3.821 GHz (ff with wcs, 1.32 V) and lowest f0 up to 3.307 GHz (ss with bcs) (`doc/crossings.rst`) |
| `make mismatch` | ac60 with 30 fixed-seed samples at tt | every sample trimmed and within its limits (`doc/mismatch.rst`) |
| `make varactor-rf` | the tank's loss at 3.6 GHz with and without the kit's `rfmode=1` on the varactors (schematic, tt) | 8.90 and 23.72 mS per half, see below |

## Open points

- The kit's `rfmode=1` adds the MOS gate, bulk and junction resistances that the signed-off runs leave out. On the varactors it raises the tank's loss from 8.90 to 23.72 mS per half (schematic, one instance of 76 fingers, `make varactor-rf`) and by 4.9 mS per half on the extracted netlist, one device a finger (an exploration run). Almost all of it is the model's fixed gate-contact term of 40 ohm an instance. The distributed gate resistance of our 5 um fingers, contacted at both ends, adds only 0.4 mS. If the fixed term were real for every finger, the Q control would have to cancel about half as much loss again, and we have not checked that its range covers that. This needs the kit's documentation on that term before tape-out.
- The noise figure is 13.1 dB at tt and 14.5 dB at slow_cold (sign-off run, extracted core), past its 12 dB stretch figure, because 3 dB of gain went to IIP3 (design failures, "IIP3 short of the stretch figure").
- IIP3 is -25.4 dBm on the model at tt (sign-off run, model parameters from block benches on the extracted core), 0.4 dB short of the -25 dBm stretch figure, and the transistors with the extracted core agree within 0.21 dB at each spacing and level (`make twotone`). More IIP3 would cost gain and noise figure, as the noise figure above shows.

## Setting up and running

The project needs the tools of this machine on `PATH`: ngspice, xschem, Magic, KLayout, OpenVAF, `signoff` (the project's sign-off command, installed separately) and Python 3 with pip, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). On a fresh machine two commands do all the set-up:

```
make main     # installs the Python packages, builds the netlists, the drawn core and the model, runs the 60 MHz setting at typical
make test     # installs the Python packages and runs the tests of the measurement code
```

`make main` prints f0, bandwidth, gain, rejection and S11 of the 60 MHz setting and then the power. `make signoff` runs `signoff run` on `signoff/resonator.toml` and `signoff/core.toml`, every corner. Only a run whose last line is `SIGNOFF PASS` is signed off. `make layout` draws the core into `build/layout/`, and `make layout-png` remakes its picture. `make blocks` runs the block decks (the junction areas that the kit gives the devices, and the varactor bank's C-V at 1.08 and 1.32 V), and `make model` compiles the Verilog-A model into `build/model/`. The runs outside CI are in the table above. CI runs `.ci/run`, which installs the packages, builds the netlists, the layout and the model, runs the tests and runs signoff on both configurations in a fresh clone.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the leaf cells `lna`, `tank_core`, `follower`, `bias`, `qctl` |
| `layout/` | the Magic script that draws `tank_core` |
| `model/` | the Verilog-A model of the stage |
| `spice/` | the stage `resonator`, with the LNA's input network (`front_end`) and the network on vtune (`tune_network`) as subcircuits of their own, and the lumped inductor models (Q = 10 at 3.6 GHz) |
| `benches/` | the signoff benches (`tune`, `ac60`, `supply`, `ring30`, `power`, `noise`, `function`, `model` as Python command benches, `startup` and `resonance` as decks), the benches outside CI (`temperature`, `twotone`, `tuning`, `qsweep`, `touchstone`, and `benches/offline.toml`) and the block decks |
| `qbpf/` | measurement code: AC figures, the trim search, the tune search, DFT, envelope, intermodulation and two-tone runs, noise figure, the stage deck, the model's fits and deck, calibration, drift, two-port conversion |
| `tools/` | the plot scripts, the table writers of the crossing, mismatch and calibration runs, and the IIP3 comparison |
| `tests/` | tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the design failures, the results of the runs outside CI, plots |
