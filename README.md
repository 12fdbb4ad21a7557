# Q-enhanced 3.6 GHz bandpass stage on IHP SG13G2

This IP is a tunable second-order bandpass stage with gain for the receive path of a radio SoC. It runs from the SoC's 1.2 V supply (1.08 to 1.32 V, -40 to 85 C) and sets a 60 MHz bandwidth at 3.6 GHz with about 14.6 dB of gain ahead of the mixer (tt, from the sign-off run below). An inductively degenerated cascode LNA drives a parallel LC tank, a cross-coupled NMOS pair cancels most of the tank loss (Q enhancement), and its tail current sets Q and bandwidth. Inversion-mode MOS varactors in an isolated p-well tune f0. A constant-gm bias feeds every block, and the Q control hands the tail a share of its current plus a part set by vq over an rppd, so that the pair keeps its gm, and the stage its Q, over supply and temperature. A differential source follower drives the mixer input (200 fF per side).

```
 inp/inn -> Cc -> Lg -> [lna] -> tankp/tankn -> [follower] -> outp/outn (200 fF each)
                        |  Ls        |  L tank, center tap at VDD
                        |            +-- [tank_core]: cross-coupled pair, tail, varactors, MIM (drawn)
 vq ------> [qctl] ---- itail -------+       ^ vtune (referred to VDD, 19 pF bypass to VDD)
 [bias] constant gm with start-up -> ilna, ifol, iq
```

The leaf cells are xschem schematics. The core, `tank_core` (the pair, its tail and the varactor bank), is drawn in Magic by `layout/tank_core.tcl` and signed off from its extracted netlist. There is no Verilog-A model yet.

![tank_core as drawn](doc/tank_core_layout.png)

## Results

The figures below come from `signoff run signoff/resonator.toml` as `.ci/run` ran it in a fresh clone on 2026-12-20: the transistors of all five leaves, with `tank_core` extracted from its layout (capacitance only) and the other four leaves as schematics with estimated wire loads. Signoff's own table calls these figures "on the schematic" because four of the five leaves are schematics. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives), with 8 fixed-seed mismatch samples at tt. Each row holds at every corner unless it says otherwise. The whole `.ci/run` took 4 min 29 s of wall time (26 CPU minutes) on 8 cores. One ring30 run at tt alone, timed while designing (`signoff sim signoff/resonator.toml ring30 --corner tt`, extracted core), took 4 min 44 s on one core.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| Lowest f0 with 60 MHz settable | at most 3.45 GHz | 3.207 GHz | 3.253 GHz (fast_hot) | met |
| Highest f0 with 60 MHz settable | at least 3.75 GHz | 3.991 GHz | 3.867 GHz (slow_cold) | met |
| f0 at the 60 MHz setting | 3.598 to 3.602 GHz | 3.6000 GHz | 3.6003 GHz (fast_hot) | met |
| -3 dB bandwidth at that setting | 59 to 61 MHz | 60.08 MHz | 60.08 MHz (tt) | met |
| Gain, input pins to mixer load | at least 8 dB | 14.63 dB | 11.32 dB (slow_cold) | met |
| Gain at f0 less gain at 3.1 GHz | at least 22 dB | 28.33 dB | 27.73 dB (slow_cold) | met |
| Bandwidth over 1.08 to 1.32 V, controls held (tt only) | 45 to 80 MHz | 56.71 to 60.08 MHz | | met |
| f0 distance from 3.6 GHz over 1.08 to 1.32 V (tt only) | at most 15 MHz | 1.62 MHz | | met |
| Bandwidth at the 30 MHz setting | 29 to 31 MHz | 29.77 MHz | 29.77 MHz (tt) | met |
| Ringing, late over early envelope after a step | at most 0.5 | 0.0242 | 0.0242 (tt) | met |
| Power at the 60 MHz setting (tt only) | at most 20 mW | 12.34 mW | | met |
| Tone gain at 3.6 GHz, transient, -40 dBm | at least 8 dB | 14.17 dB | 10.91 dB (slow_cold) | met |
| 3.6 GHz tone over 3.1 GHz tone, transient | at least 22 dB | 27.57 dB | 27.03 dB (slow_cold) | met |
| Gain in every mismatch sample | at least 8 dB | 14.22 to 14.83 dB | | met |
| Rejection in every mismatch sample | at least 22 dB | 28.24 to 28.44 dB | | met |
| Bias start-up, 1 us and 100 us supply ramps | 0.95 to 1.05 of forced-on | 1.00 | 1.00 | met |
| Bias start-up time after the 1 us ramp | at most 3 us | 1.39 us | 1.51 us (slow_cold) | met |
| Start-up branch current over loop current | at most 0.02 | 0.0019 | 0.0027 (fast_hot) | met |
| Noise figure at the 60 MHz setting (stretch) | at most 12 dB | 13.09 dB | 14.52 dB (slow_cold) | missed |
| IIP3 on the model (stretch, tt) | at least -25 dBm | | | no model yet |
| Model peak gain against transistors | at most 1 dB | | | no model yet, pending |

The noise-figure stretch row was given up for linearity. The varactors' C-V curve, not the pair, set the first cut's IIP3 (-29.5 dBm on the transistors), so we spent 3 dB of the gain margin by sending 12.5 % instead of 17 % of the LNA's signal current into the tank. That raised IIP3 on the transistors to -25.5 dBm (`make twotone`, extracted core, `doc/linearity.rst`) and the noise figure at slow_cold from 11.9 dB (the first cut's sign-off run, schematic) to 14.5 dB (the run above). The design failures keep the steps under "IIP3 short of the stretch figure". In the same sign-off run, ac60 at tt printed a supply current of 10.3 mA at the 60 MHz setting and an S11 of -39.3 dB there. The response and the ringing of the 30 MHz setting at tt look like this (extracted core, `make plots`):

![60 MHz setting at tt](doc/response_60mhz.png)

![30 MHz setting, step response at tt](doc/ringing_30mhz.png)

The drawn core has its own configuration, `signoff/core.toml`. Its run in the same `.ci/run` passed DRC (the kit's KLayout deck), LVS (Magic and netgen) and core_f0_top, the resonance of the extracted core with the lumped tank inductor at V_tune = 5 % of VDD (at least 3.75 GHz), which came out at 4.045, 3.918 and 4.142 GHz at tt, slow_cold and fast_hot. The core covers 8858 um^2, with 84 um by 18 um of deep n-well, and its wiring adds 375 fF (extracted), most of it from tankp and tankn to vtune. Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints. Only a run whose last line is `SIGNOFF PASS` is signed off. The core's run ends in `SIGNOFF PASS` and the stage's in `SIGNOFF OPEN`, because of the model rows.

## Runs outside CI

These runs are too long for CI, or need corners that CI does not cover. Each is a make target that runs `signoff sim` on `benches/offline.toml` (the stage as signed off, plus six crossing corners) and keeps its result in `doc/`. All were made on 2026-12-20 with the extracted core.

| Target | What it runs | Result |
|---|---|---|
| `make temperature` | the 60 MHz setting found at tt, 1.2 V, 27 C, then -40 to 85 C with both controls held, and with vq held and V_tune set again for 3.6 GHz | 60.1 to 70.0 MHz with vq held, stable at every temperature; f0 moves about -2 MHz/K with both controls held (`doc/temperature.rst`) |
| `make twotone` | two tones 10 MHz and 2 MHz apart at -50 and -45 dBm per tone, at tt | IIP3 -24.95 to -25.49 dBm on the transistors, IM3 slope 2.9 (`doc/linearity.rst`) |
| `make crossings` | ac60, tune and startup at ss with bcs passives and 1.08 V, -40 C; ff with wcs at 1.08 V and 1.32 V, 85 C; ss with wcs at 1.08 V, 85 C; sf and fs at 1.2 V, 27 C | every row met, highest f0 down to 3.821 GHz (ff with wcs, 1.32 V) and lowest f0 up to 3.307 GHz (ss with bcs) (`doc/crossings.rst`) |
| `make mismatch` | ac60 with 30 fixed-seed samples at tt | every sample trimmed and within its limits (`doc/mismatch.rst`) |
| `make varactor-rf` | the tank's loss at 3.6 GHz with and without the kit's `rfmode=1` on the varactors (schematic, tt) | 8.90 and 23.72 mS per half, see below |

## Open points

- The kit's `rfmode=1` adds the MOS gate, bulk and junction resistances that the signed-off runs leave out. On the varactors it raises the tank's loss from 8.90 to 23.72 mS per half (schematic, one instance of 76 fingers, `make varactor-rf`) and by 4.9 mS per half on the extracted netlist, one device a finger (an exploration run). Almost all of it is the model's fixed gate-contact term of 40 ohm an instance. The distributed gate resistance of our 5 um fingers, contacted at both ends, adds only 0.4 mS. If the fixed term were real for every finger, the Q control would have to cancel about half as much loss again, and we have not checked that its range covers that. This needs the kit's documentation on that term before tape-out.
- The noise figure is 13.1 dB at tt and 14.5 dB at slow_cold (sign-off run above, extracted core), past its 12 dB stretch figure, as explained above.
- IIP3 on the transistors is 0.5 dB short of the -25 dBm stretch figure at the worse spacing (`make twotone`, extracted core). The row is judged on the model, which comes next.

## What 1.2 V changed

The design follows the second-order section of "A Q-Enhanced 3.6 GHz Tunable CMOS Bandpass Filter for Wideband Wireless Applications" (J. Ge, M.Sc. thesis, University of Saskatchewan, 2004, sections 3.1.2 to 3.1.8), which ran from 1.8 V. Three things changed at 1.2 V.

- Stack headroom. Every stack lost a device's worth of voltage. The LNA's cascode gates sit at VDD, the pair's tail works with about 0.33 V at slow_cold, and the bias loop holds one diode per branch, because a PMOS diode over an NMOS diode needs about 1.4 V at slow_cold.
- Varactor type. The thesis used p+-to-n-well junction varactors with a C_max/C_min of 1.11 (section 3.1.4.4). With at most 1.2 V of reverse bias a junction gives even less, so the varactors here are inversion-mode NMOS in an isolated p-well with source, drain and body on `vtune`. Their gate sits at the tank's common mode, which is VDD, so the control is referred to VDD (V_tune = V(vdd) - V(vtune)) and a setting held against VDD holds f0 as the supply moves (1.6 MHz over 1.08 to 1.32 V, supply row of the sign-off run above).
- Tuning range. The thesis tuned f0 over about 150 MHz. Here `tank_core` spans 2.86 to 4.64 pF per half at typical over V_tune 0 to 1 V (the C-V deck of `make blocks`, schematic, without the drawn wiring), which gives 3.21 to 3.99 GHz with 60 MHz settable at both ends (tune at tt in the sign-off run, extracted core). The C-V curve is steep near the 60 MHz setting: from 0.2 to 0.4 V the same deck gives 5.9 pF/V per half on about 3.9 pF, about 2.7 GHz/V of f0, so the control needs fine resolution there.

## Pins

| Pin | Range | Meaning |
|---|---|---|
| `inp`, `inn` | AC coupled on chip | RF input from a 100 ohm differential source |
| `outp`, `outn` | DC about VDD - 0.6 V | to the mixer input, 200 fF per side |
| `vtune` | V(vdd) - V(vtune) from 0 to VDD | varactor source, drain and body; higher V_tune means lower f0 |
| `vq` | 0 to VDD, from ground | tail current control; the tail is off below about 0.65 V and rises about 10 mA/V near the 60 MHz setting, up to 3.6 mA at typical (operating points of the stage at tt, extracted core, exploration runs) |
| `vdd`, `vss` | 1.08 to 1.32 V | one supply, shared with logic |

At the 60 MHz setting at tt the controls sit at V_tune = 0.298 V and vq = 0.796 V, with 1.24 mA of tail (ac60 at tt in the sign-off run, and an exploration operating point of the same setting, extracted core).

## Setting up and running

The project needs the tools of this machine on `PATH`: ngspice, xschem, Magic, KLayout, `signoff` (the project's sign-off command, installed separately) and Python 3 with pip, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). On a fresh machine two commands do all the set-up:

```
make main     # installs the Python packages, builds the netlists and the drawn core, runs the 60 MHz setting at typical
make test     # installs the Python packages and runs the tests of the measurement code
```

`make main` prints f0, bandwidth, gain, rejection and S11 of the 60 MHz setting and then the power. `make signoff` runs `signoff run` on `signoff/resonator.toml` and `signoff/core.toml`, every corner. Only a run whose last line is `SIGNOFF PASS` is signed off. `make layout` draws the core into `build/layout/`, and `make layout-png` remakes its picture. `make blocks` runs the block decks (the junction areas that the kit gives the devices, and the varactor bank's C-V at 1.08 and 1.32 V), and `make plots` remakes the two response plots. The runs outside CI are in the table above. CI runs `.ci/run`, which installs the packages, builds the netlists and the layout, runs the tests and runs signoff on both configurations in a fresh clone.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the leaf cells `lna`, `tank_core`, `follower`, `bias`, `qctl` |
| `layout/` | the Magic script that draws `tank_core` |
| `spice/` | the stage `resonator` (with the isolated well's junctions and the bypass capacitors) and the lumped inductor models (Q = 10 at 3.6 GHz) |
| `benches/` | the signoff benches (`tune`, `ac60`, `supply`, `ring30`, `power`, `noise`, `function` as Python command benches, `startup` and `resonance` as decks), the benches outside CI (`temperature`, `twotone`, and `benches/offline.toml`) and the block decks |
| `qbpf/` | measurement code: AC figures, the trim search, the tune search, DFT, envelope, intermodulation, noise figure, the stage deck |
| `tools/` | the plot scripts and the table writers of the crossing and mismatch runs |
| `tests/` | tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the design review table, the design failures, the results of the runs outside CI, plots |
