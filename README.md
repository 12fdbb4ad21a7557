# Q-enhanced 3.6 GHz bandpass stage on IHP SG13G2

This IP is a tunable second-order bandpass stage with gain for the receive path of a radio SoC. It runs from the SoC's 1.2 V supply (1.08 to 1.32 V, -40 to 85 C) and sets a 60 MHz bandwidth at 3.6 GHz with about 17 dB of gain ahead of the mixer. An inductively degenerated cascode LNA drives a parallel LC tank, a cross-coupled NMOS pair cancels most of the tank loss (Q enhancement), and its tail current sets Q and bandwidth. Inversion-mode MOS varactors in an isolated p-well tune f0. A constant-gm bias feeds every block, so the pair's gm follows one rppd resistor and Q holds over supply and temperature. A differential source follower drives the mixer input (200 fF per side).

```
 inp/inn -> Cc -> Lg -> [lna] -> tankp/tankn -> [follower] -> outp/outn (200 fF each)
                        |  Ls        |  L tank, center tap at VDD
                        |            +-- [tank_core]: cross-coupled pair, tail, varactors, MIM
 vq ------> [qctl] ---- itail -------+       ^ vtune (referred to VDD)
 [bias] constant gm with start-up -> ilna, ifol, iq
```

Every block is transistors in this first cut, drawn as xschem schematics. The core is not drawn yet and there is no Verilog-A model yet.

## Results

All figures below come from the schematic (xschem netlists of the five leaf cells, with estimated wire loads), made by `signoff run signoff/resonator.toml` on 2026-12-20. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives), with 8 fixed-seed mismatch samples at tt. Each row holds at every corner unless it says otherwise. The whole run took 58 s of wall time (5.4 CPU minutes) on 8 cores, and CI (`.ci/run` in a fresh clone) about one minute.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| Lowest f0 with 60 MHz settable | at most 3.45 GHz | 3.198 GHz | 3.245 GHz (fast_hot) | met |
| Highest f0 with 60 MHz settable | at least 3.75 GHz | 4.033 GHz | 3.900 GHz (slow_cold) | met |
| f0 at the 60 MHz setting | 3.598 to 3.602 GHz | 3.6000 GHz | 3.6001 GHz (slow_cold) | met |
| -3 dB bandwidth at that setting | 59 to 61 MHz | 59.91 MHz | 60.02 MHz (slow_cold) | met |
| Gain, input pins to mixer load | at least 8 dB | 17.58 dB | 14.36 dB (slow_cold) | met |
| Gain at f0 less gain at 3.1 GHz | at least 22 dB | 28.36 dB | 27.74 dB (slow_cold) | met |
| Bandwidth over 1.08 to 1.32 V, controls held (tt only) | 45 to 80 MHz | 53.97 to 66.94 MHz | | met |
| f0 distance from 3.6 GHz over 1.08 to 1.32 V (tt only) | at most 15 MHz | 1.28 MHz | | met |
| Bandwidth at the 30 MHz setting | 29 to 31 MHz | 30.27 MHz | 29.99 MHz (slow_cold) | met |
| Ringing, late over early envelope after a step | at most 0.5 | 0.0231 | 0.0236 (slow_cold) | met |
| Power at the 60 MHz setting (tt only) | at most 20 mW | 12.11 mW | | met |
| Tone gain at 3.6 GHz, transient, -40 dBm | at least 8 dB | 17.33 dB | 14.16 dB (slow_cold) | met |
| 3.6 GHz tone over 3.1 GHz tone, transient | at least 22 dB | 28.17 dB | 27.57 dB (slow_cold) | met |
| Gain in every mismatch sample | at least 8 dB | 17.23 to 17.86 dB | | met |
| Rejection in every mismatch sample | at least 22 dB | 28.27 to 28.48 dB | | met |
| Bias start-up, 1 us and 100 us supply ramps | 0.95 to 1.05 of forced-on | 1.00 | 1.00 | met |
| Bias start-up time after the 1 us ramp | at most 3 us | 1.39 us | 1.51 us (slow_cold) | met |
| Start-up branch current over loop current | at most 0.02 | 0.0019 | 0.0027 (fast_hot) | met |
| Noise figure at the 60 MHz setting (stretch) | at most 12 dB | 10.71 dB | 11.91 dB (slow_cold) | met |
| IIP3 on the model (stretch, tt) | at least -25 dBm | | | no model yet |
| Model peak gain against transistors | at most 1 dB | | | no model yet, pending |

In the same run, ac60 at tt also printed a supply current of 10.1 mA at the 60 MHz setting and an S11 of -36.5 dB there (schematic). The response and the ringing of the 30 MHz setting at tt look like this (schematic, `make plots`):

![60 MHz setting at tt](doc/response_60mhz.png)

![30 MHz setting, step response at tt](doc/ringing_30mhz.png)

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## What 1.2 V changed

The design follows the second-order section of "A Q-Enhanced 3.6 GHz Tunable CMOS Bandpass Filter for Wideband Wireless Applications" (J. Ge, M.Sc. thesis, University of Saskatchewan, 2004, sections 3.1.2 to 3.1.8), which ran from 1.8 V. Three things changed at 1.2 V.

- Stack headroom. Every stack lost a device's worth of voltage. The LNA's cascode gates sit at VDD, the pair's tail works with about 0.33 V at slow_cold, and the bias loop holds one diode per branch, because a PMOS diode over an NMOS diode needs about 1.4 V at slow_cold.
- Varactor type. The thesis used p+-to-n-well junction varactors with a C_max/C_min of 1.11 (section 3.1.4.4). With at most 1.2 V of reverse bias a junction gives even less, so the varactors here are inversion-mode NMOS in an isolated p-well with source, drain and body on `vtune`. Their gate sits at the tank's common mode, which is VDD, so the control is referred to VDD (V_tune = V(vdd) - V(vtune)) and a setting held against VDD holds f0 as the supply moves (1.3 MHz over 1.08 to 1.32 V, supply row of the run above, schematic).
- Tuning range. The thesis tuned f0 over about 150 MHz. Here `tank_core` spans 3.0 to 4.8 pF per half at typical over V_tune 0 to 1 V (the C-V deck of `make blocks`, schematic), which gives 3.20 to 4.03 GHz with 60 MHz settable at both ends (tune at tt in the run above). The C-V curve is steep near the 60 MHz setting: from 0.2 to 0.4 V the same deck gives 5.9 pF/V per half on about 3.9 pF, about 2.7 GHz/V of f0, so the control needs fine resolution there.

## Pins

| Pin | Range | Meaning |
|---|---|---|
| `inp`, `inn` | AC coupled on chip | RF input from a 100 ohm differential source |
| `outp`, `outn` | DC about VDD - 0.6 V | to the mixer input, 200 fF per side |
| `vtune` | V(vdd) - V(vtune) from 0 to VDD | varactor source, drain and body; higher V_tune means lower f0 |
| `vq` | 0 to VDD, from ground | higher vq steers more of the bias current into the tail, for higher Q and narrower band |
| `vdd`, `vss` | 1.08 to 1.32 V | one supply, shared with logic |

At the 60 MHz setting at tt the controls sit at V_tune = 0.301 V and vq = 0.597 V (ac60 at tt in the run above, schematic).

## Setting up and running

The project needs the tools of this machine on `PATH`: ngspice, xschem, `signoff` (the project's sign-off command, installed separately) and Python 3 with pip, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). On a fresh machine two commands do all the set-up:

```
make main     # installs the Python packages, builds the netlists, runs the 60 MHz setting at typical
make test     # installs the Python packages and runs the tests of the measurement code
```

`make main` prints f0, bandwidth, gain, rejection and S11 of the 60 MHz setting and then the power. `make signoff` runs `signoff run signoff/resonator.toml` on every corner. Only a run whose last line is `SIGNOFF PASS` is signed off; the present run ends in `SIGNOFF OPEN` because of the rows in `signoff/pending`. `make blocks` runs the block decks (the junction areas that the kit gives the devices, and the varactor bank's C-V at 1.08 and 1.32 V), and `make plots` remakes the two plots above. CI runs `.ci/run`, which installs the packages, builds the netlists, runs the tests and runs signoff in a fresh clone.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the leaf cells `lna`, `tank_core`, `follower`, `bias`, `qctl` |
| `spice/` | the stage `resonator` and the lumped inductor models (Q = 10 at 3.6 GHz) |
| `benches/` | the signoff benches (`tune`, `ac60`, `supply`, `ring30`, `power`, `noise`, `function` as Python command benches, `startup` as a deck) and the block decks |
| `qbpf/` | measurement code: AC figures, the trim search, DFT, envelope, noise figure, the stage deck |
| `tests/` | tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table, the design failures, plots |
