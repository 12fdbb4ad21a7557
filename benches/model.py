#!/usr/bin/env python3
"""model: the resonator model's parameters from block benches, its trim, and its gain and IIP3 against the transistors."""

import math
import os
import sys

import numpy as np

from qbpf import acfigures, intermod, modelfit, resonator_model, spectrum, tailoff, twotone
from qbpf.spice import SimulationError, cpu_seconds, read_measures, read_wrdata, run_ngspice, run_transients
from qbpf.stage import (AC_SOURCE, CONTROL_OHM, CONVERGENCE, SOLVER, F0_TARGET_HZ, LOAD_FARAD, OPERATING_POINT, ROOT,
                        SOURCE_OHM, SWEEP_POINTS, SWEEP_START_HZ, SWEEP_STOP_HZ, Stage, control_range, report)
from qbpf.trim import TrimError, trim

BW_TARGET_HZ = 60e6

# C-V of the varactors and of the whole core around the setting, one operating point and AC run of
# one copy of the core for each point. The setting sits near the C-V's inflection, where a global
# fit gets the curvature wrong, so both are fitted as polynomials within reach of the two-tone swing.
CV_HALF_SPAN_V = 0.1
CV_POINTS = 21
VARACTOR_POWERS = (0, 1, 2, 3, 4)
CORE_SPAN_V = 0.1
CORE_POINTS = 21
EVEN_POWERS = (0, 2, 4)

# the closer tone spacing, where the vtune node's impedance matters most
BEAT_HZ = 2e6

PAIR_SPAN_V = 0.2
PAIR_STEP_V = 0.005
FOLLOWER_SPAN_V = 0.2
FOLLOWER_STEP_V = 0.005

# single-frequency AC runs take three points, since the wrdata reader wants a sweep; the middle one is used
SPOT = f"ac lin 3 {F0_TARGET_HZ - 1e6} {F0_TARGET_HZ + 1e6}"

# the tank's fit band, wide enough to see L and C apart, narrow enough for a constant G
TANK_HALF_BAND_HZ = 150e6

# the model's trim: V_tune near the transistors' setting, the pair's current scaled
MODEL_TUNE_SPAN_V = 0.3
PAIR_SCALE_RANGE = (0.0, 3.0)

# the -40 dBm tone of the function bench, alone
TONE_DBM = -40.0
TONE_SETTLE_S = 35e-9
TONE_STOP_S = 45e-9
TONE_STEP_S = 4e-12

# two at a time, since the machine is shared with other benches
PARALLEL_RUNS = 2


def block_deck(stage, title, body, control):
    return f"""* model bench: {title}
.include {stage.header}
.include {stage.netlist}
.include {ROOT}/spice/inductor.sp
.include {ROOT}/spice/resonator.sp
{SOLVER}
{CONVERGENCE}

vsup vdd 0 {stage.vdd}

{body}

.control
{control}
.endc
.end
"""


SWEEP = f"ac lin {SWEEP_POINTS} {SWEEP_START_HZ} {SWEEP_STOP_HZ}"


def lna_block(stage):
    """Port transconductance into the held tank nodes, and the input impedance, over the sweep."""
    body = f"""xbias ilna ifol iq vdd 0 bias
xfront inp inn tankp tankn ilna vdd 0 front_end
vholdp tankp vdd 0
vholdn tankn vdd 0
{AC_SOURCE}
rsrcp srcp inp {SOURCE_OHM / 2}
rsrcn srcn inn {SOURCE_OHM / 2}"""
    control = f"""op
{SWEEP}
let gm = (i(vholdp) - i(vholdn)) / 2 / v(inp,inn)
let zin = v(inp,inn) / (-i(vinp))
wrdata lna.txt gm zin"""
    stage.run(block_deck(stage, "LNA", body, control), "lna")
    freq, (gm, zin) = read_wrdata(stage.workdir / "lna.txt", ["gm", "zin"])
    return freq, gm, zin


def follower_block(stage):
    """Gain over the sweep into the mixer load, and the DC transfer, from the tank's differential voltage."""
    body = f"""xbias ilna ifol iq vdd 0 bias
xfol tankp tankn outp outn ifol vdd 0 follower
vdrive drive 0 dc 0 ac 1
ep tankp vdd drive 0 0.5
en tankn vdd drive 0 -0.5
cloadp outp 0 {LOAD_FARAD}
cloadn outn 0 {LOAD_FARAD}"""
    control = f"""op
{SWEEP}
let af = v(outp,outn) / v(drive)
wrdata follower_ac.txt af
dc vdrive {-FOLLOWER_SPAN_V} {FOLLOWER_SPAN_V + FOLLOWER_STEP_V / 2} {FOLLOWER_STEP_V}
let vout = v(outp,outn)
wrdata follower_dc.txt vout"""
    stage.run(block_deck(stage, "follower", body, control), "follower")
    freq, (af,) = read_wrdata(stage.workdir / "follower_ac.txt", ["af"])
    vin, (vout,) = read_wrdata(stage.workdir / "follower_dc.txt", ["vout"])
    return freq, af, vin, vout


def swept_spot_values(stage, title, name, body, alters, expression):
    """One AC value at 3.6 GHz of ``expression`` after each group of alter commands, from one copy of a block.

    Each point is its own operating point and AC run in one deck; the points are appended to one file.
    """
    steps = []
    for commands in alters:
        steps += list(commands) + [SPOT, f"let y = {expression}", f"wrdata {name}.txt y"]
    control = "set appendwrite\n" + "\n".join(steps)
    (stage.workdir / f"{name}.txt").unlink(missing_ok=True)
    stage.run(block_deck(stage, title, "\n".join(body), control), name)
    freq, (values,) = read_wrdata(stage.workdir / f"{name}.txt", ["y"])
    if values.size != 3 * len(alters):
        raise SimulationError(f"{name}: {values.size} values for {len(alters)} points of three frequencies")
    return values.reshape(len(alters), 3)[:, 1]


def cv_block(stage, setting):
    """C-V of one half's varactor, from the current into vtune, one copy of the core with the tail off."""
    voltages = np.linspace(setting - CV_HALF_SPAN_V, setting + CV_HALF_SPAN_V, CV_POINTS)
    body = ["xcore vdd vdd vt 0 vdd 0 tank_core", f"vu vdd vt dc {voltages[0]:.6g} ac 1"]
    alters = [[f"alter vu = {voltage:.6g}"] for voltage in voltages]

    # V(vt) moves by -1 in AC, and i(vu) flows into vt
    admittance = swept_spot_values(stage, "varactor C-V", "cv", body, alters, "-i(vu)")
    return voltages, 0.5 * admittance.imag / (2.0 * math.pi * F0_TARGET_HZ)


def tune_block(stage, setting):
    """Capacitance on vtune besides the varactors, at the tone spacings, and its leakage."""
    body = f"""xtunenet vt vdd 0 tune_network
vset vdd vt dc {setting:.9g} ac 1"""
    control = f"""op
ac lin 3 {BEAT_HZ * 0.9} {BEAT_HZ * 1.1}
let y = -i(vset)
wrdata tune.txt y"""
    stage.run(block_deck(stage, "vtune network", body, control), "tune")
    _, (y,) = read_wrdata(stage.workdir / "tune.txt", ["y"])
    return y[1].imag / (2.0 * math.pi * BEAT_HZ), y[1].real


def core_block(stage, setting, itail_gate):
    """Differential capacitance and conductance of the core at the setting's tail, against a DC differential voltage."""
    voltages = np.linspace(-CORE_SPAN_V, CORE_SPAN_V, CORE_POINTS)
    body = [
        f"vitail itail 0 {itail_gate:.9g}",
        f"vtune_set vdd vt {setting:.9g}",
        "xcore tp tn vt itail vdd 0 tank_core",
        f"vp tp vdd dc {voltages[0] / 2:.6g} ac 0.5",
        f"vn tn vdd dc {-voltages[0] / 2:.6g} ac -0.5",
    ]
    alters = [[f"alter vp = {voltage / 2:.6g}", f"alter vn = {-voltage / 2:.6g}"] for voltage in voltages]
    admittance = swept_spot_values(stage, "core", "core", body, alters, "(i(vn) - i(vp)) / 2")
    return voltages, admittance.imag / (2.0 * math.pi * F0_TARGET_HZ), admittance.real


def pair_capacitance(stage, setting, itail_gate):
    """The core's differential capacitance at the setting's tail less that with the tail off, at zero offset."""
    body = [
        "vitail itail 0 0",
        f"vtune_set vdd vt {setting:.9g}",
        "xcore tp tn vt itail vdd 0 tank_core",
        "vp tp vdd dc 0 ac 0.5",
        "vn tn vdd dc 0 ac -0.5",
    ]
    alters = [["alter vitail = 0"], [f"alter vitail = {itail_gate:.9g}"]]
    off, on = swept_spot_values(stage, "pair capacitance", "pair_c", body, alters, "(i(vn) - i(vp)) / 2")
    return (on - off).imag / (2.0 * math.pi * F0_TARGET_HZ)


def pair_block(stage, setting, itail_gate):
    """The core at the tail current of the setting: its DC differential transfer to PAIR_SPAN_V."""
    body = f"""xcore tp tn vt itail vdd 0 tank_core
vitail itail 0 {itail_gate:.9g}
vtune_set vdd vt {setting:.9g}
vdrive drive 0 dc 0 ac 1
ep tpx vdd drive 0 0.5
en tnx vdd drive 0 -0.5
vmp tpx tp 0
vmn tnx tn 0"""
    control = f"""op
let itail = i(vmp) + i(vmn)
print itail
dc vdrive {-PAIR_SPAN_V} {PAIR_SPAN_V + PAIR_STEP_V / 2} {PAIR_STEP_V}
let idiff = (i(vmp) - i(vmn)) / 2
wrdata pair_dc.txt idiff"""
    log_text = stage.run(block_deck(stage, "pair", body, control), "pair")
    itail = read_measures(log_text, ["itail"])["itail"]
    v, (idiff,) = read_wrdata(stage.workdir / "pair_dc.txt", ["idiff"])
    return itail, v, idiff


def itail_gate(stage, setting, q):
    """Gate voltage of the tail mirror at the setting, to repeat its current in the pair block."""
    control = f"""{OPERATING_POINT}
let vitail = v(xdut.itail)
print vitail"""
    log_text, _ = stage.run(stage.deck(setting, q, control), "op", check=True)
    return read_measures(log_text, ["vitail"])["vitail"]


def at(freq, values, f):
    return complex(np.interp(f, freq, values.real) + 1j * np.interp(f, freq, values.imag))


def same_grid(*freqs):
    first = freqs[0]
    for other in freqs[1:]:
        if other.shape != first.shape or not np.allclose(other, first, rtol=1e-9, atol=0.0):
            raise SimulationError("the block sweeps and the stage sweep are not on one frequency grid")


class Model:
    """The compiled model between the stage's source and load, run in the bench's folder."""

    def __init__(self, stage):
        self.stage = stage
        self.sweeps = 0

    def sweep(self, parameters):
        self.sweeps += 1
        name = f"model_ac{self.sweeps:03d}"
        control = f"""{SWEEP}
let h = v(outp,outn) / v(inp,inn)
wrdata {name}.txt h"""
        text = resonator_model.deck(parameters, control, AC_SOURCE, SOURCE_OHM, LOAD_FARAD)
        run_ngspice(text, self.stage.workdir, f"model_ac_{self.sweeps:03d}")
        freq, (h,) = read_wrdata(self.stage.workdir / f"{name}.txt", ["h"])
        return freq, h


def transient_deck(parameters, source, stop, step, name, options=""):
    """Deck text of a transient of the model that writes vout and vin to ``name.txt``."""
    control = f"""tran {step} {stop} 0 {step}
let vout = v(outp)-v(outn)
let vin = v(inp)-v(inn)
wrdata {name}.txt vout vin"""
    return resonator_model.deck(parameters, control, source, SOURCE_OHM, LOAD_FARAD, options)


def tone_gain(time, vout, vin, stop):
    window = spectrum.common_window(TONE_SETTLE_S, stop, [F0_TARGET_HZ])
    out = spectrum.tone_amplitude(time, vout, F0_TARGET_HZ, window)
    into = spectrum.tone_amplitude(time, vin, F0_TARGET_HZ, window)
    return intermod.dbv("output tone", out) - intermod.dbv("input tone", into)


def single_tone():
    side = intermod.source_emf(TONE_DBM, SOURCE_OHM) / 2.0
    return (f"vinp srcp 0 sin(0 {side} {F0_TARGET_HZ})\n"
            f"vinn srcn 0 sin(0 {-side} {F0_TARGET_HZ})")


def main():
    stage = Stage("model")
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # transistors at their own 60 MHz setting
    result = stage.trim(BW_TARGET_HZ)
    freq, h, _, _ = stage.sweep(result.tune, result.q, points=SWEEP_POINTS)
    transistor = acfigures.ac_figures(freq, h)
    small_signal_db = acfigures.gain_at(freq, h, F0_TARGET_HZ)
    gate = itail_gate(stage, result.tune, result.q)

    # The tank without the pair: the stage at its setting with no current into the tail mirror, the
    # LNA and follower divided out. vq at zero is not enough, because the Q control's floor still
    # gives 0.3 to 0.6 mA of tail there and cancels about 40 % of the loss.
    freq_off, h_off, qctl_current = tailoff.sweep(stage, result.tune, result.q, SWEEP_POINTS, SWEEP_START_HZ,
                                                  SWEEP_STOP_HZ)
    freq_lna, gm, zin = lna_block(stage)
    freq_fol, af, follower_in, follower_out = follower_block(stage)
    same_grid(freq, freq_off, freq_lna, freq_fol)
    tank = modelfit.fit_tank(freq, gm * af / h_off, F0_TARGET_HZ, TANK_HALF_BAND_HZ)

    # varactor C-V with the tail off, what else hangs on vtune, and the pair at the setting's tail
    cv_voltages, c_half = cv_block(stage, result.tune)
    varactor = modelfit.fit_polynomial(cv_voltages, c_half, VARACTOR_POWERS, centre=result.tune)
    c_tune, g_tune = tune_block(stage, result.tune)
    r_tune = 1.0 / (1.0 / CONTROL_OHM + g_tune)
    itail, pair_v, pair_i = pair_block(stage, result.tune, gate)
    pair = modelfit.fit_pair(pair_v, pair_i)
    follower = modelfit.fit_follower(follower_in, follower_out)

    # The tank was measured with the pair off, so the pair's capacitance at the setting's tail goes
    # back into c_fix. The core's differential capacitance less the varactors' share is the rest's.
    c_pair = pair_capacitance(stage, result.tune, gate)
    core_v, core_c, core_g = core_block(stage, result.tune, gate)
    varactor_share = 0.25 * (varactor.value(result.tune + core_v / 2) + varactor.value(result.tune - core_v / 2))
    rest = modelfit.fit_polynomial(core_v, core_c - varactor_share, EVEN_POWERS)
    core_conductance = modelfit.fit_polynomial(core_v, core_g, EVEN_POWERS)

    gm_at = at(freq, gm, F0_TARGET_HZ)
    af_at = at(freq, af, F0_TARGET_HZ)
    zin_at = at(freq, zin, F0_TARGET_HZ)
    c_varactor = 0.5 * varactor.coefficient(0)
    measured = resonator_model.ModelParameters(
        gm=abs(gm_at), r_in=zin_at.real, l=tank.l, g_tank=tank.g, c_fix=tank.c + c_pair - c_varactor,
        v_tune=result.tune, u_ref=result.tune,
        **{f"c_v{power}": varactor.coefficient(power) for power in VARACTOR_POWERS},
        c_x2=rest.coefficient(2), c_x4=rest.coefficient(4),
        i_pair_max=pair.i_pair_max, v_pair=pair.v_pair, shape=pair.shape_number,
        a_f=abs(af_at), v_f=follower.v_f, r_tune=r_tune, c_tune=c_tune,
    )
    report(
        lna_gm_ms=measured.gm * 1e3,
        lna_rin_ohm=measured.r_in,
        lna_s11_db=float(np.interp(F0_TARGET_HZ, freq, acfigures.s11_db(freq, zin))),
        tank_l_nh=tank.l * 1e9,
        tank_c_pf=tank.c * 1e12,
        tank_g_ms=tank.g * 1e3,
        tank_qctl_ua=qctl_current * 1e6,
        tank_fit_rms=tank.rms_rel,
        cfix_pf=measured.c_fix * 1e12,
        tune_r_kohm=r_tune / 1e3,
        tune_c_pf=c_tune * 1e12,
        varactor_c0_pf=measured.c_v0 * 1e12,
        varactor_c1_pf_per_v=measured.c_v1 * 1e12,
        varactor_c2_pf_per_v2=measured.c_v2 * 1e12,
        varactor_c3_pf_per_v3=measured.c_v3 * 1e12,
        varactor_c4_pf_per_v4=measured.c_v4 * 1e12,
        varactor_fit_rms=varactor.rms_rel,
        core_rest_c0_pf=rest.coefficient(0) * 1e12,
        core_rest_c2_pf_per_v2=measured.c_x2 * 1e12,
        core_rest_c4_pf_per_v4=measured.c_x4 * 1e12,
        core_rest_fit_rms=rest.rms_rel,
        pair_itail_ma=itail * 1e3,
        pair_c_ff=c_pair * 1e15,
        pair_ipair_ma=pair.i_pair_max * 1e3,
        pair_vpair_v=pair.v_pair,
        pair_shape=pair.shape_number,
        pair_fit_rms=pair.rms_rel,
        pair_g_dc_ms=pair.conductance * 1e3,
        pair_g_rf_ms=core_conductance.coefficient(0) * 1e3,
        pair_g2_dc_ms_per_v2=pair.conductance_curvature * 1e3,
        pair_g2_rf_ms_per_v2=core_conductance.coefficient(2) * 1e3,
        follower_af=measured.a_f,
        follower_adc=follower.a_dc,
        follower_vf_v=follower.v_f,
        follower_fit_rms=follower.rms_rel,
    )

    # model trimmed to the same 60 MHz setting
    model = Model(stage)
    tune_low, tune_high = control_range(stage.vdd)
    tune_range = (max(tune_low, result.tune - MODEL_TUNE_SPAN_V), min(tune_high, result.tune + MODEL_TUNE_SPAN_V))

    def measure(v_tune, scale):
        return acfigures.ac_figures(*model.sweep(measured.with_controls(v_tune, scale, pair.i_pair_max)))

    untrimmed = measure(result.tune, 1.0)
    try:
        model_trim = trim(measure, F0_TARGET_HZ, BW_TARGET_HZ, tune_range, PAIR_SCALE_RANGE,
                          tune_start=result.tune)
    except TrimError as error:
        report(model_f0_untrimmed_ghz=untrimmed.f0_hz / 1e9, model_bw_untrimmed_mhz=untrimmed.bw_hz / 1e6,
               model_sweeps=error.calls)
        print(f"model trim failed: {error}", file=sys.stderr)
        return 1
    trimmed = measured.with_controls(model_trim.tune, model_trim.q, pair.i_pair_max)
    model_freq, model_h = model.sweep(trimmed)
    model_figures = acfigures.ac_figures(model_freq, model_h)
    same_grid(freq, model_freq)
    np.savetxt(stage.workdir / "model_response.txt",
               np.column_stack([freq, 20.0 * np.log10(np.abs(h)), 20.0 * np.log10(np.abs(model_h))]),
               header="frequency_hz transistors_db model_db")

    # the -40 dBm tone on both, against the small-signal gain at 3.6 GHz
    time, waves = stage.transient(result.tune, result.q, single_tone(), TONE_STOP_S, TONE_STEP_S,
                                  {"vout": "v(outp)-v(outn)", "vin": "v(inp)-v(inn)"})
    tone_db = tone_gain(time, waves["vout"], waves["vin"], TONE_STOP_S)
    # With the default tolerances the solver's errors add up on vtune, whose time constant is 0.2 us.
    # It drifted 4 mV in the 45 ns run, which read 0.84 dB of compression against 0.16 dB with the
    # two-tone tolerances.
    deck = transient_deck(trimmed, single_tone(), TONE_STOP_S, TONE_STEP_S, "model_tone", options=twotone.TIGHT)
    waves = run_transients({"model_tone": deck}, stage.workdir, ["vout", "vin"], PARALLEL_RUNS)
    model_time, (model_vout, model_vin) = waves["model_tone"]
    model_tone_db = tone_gain(model_time, model_vout, model_vin, TONE_STOP_S)
    model_small_signal_db = acfigures.gain_at(model_freq, model_h, F0_TARGET_HZ)

    report(
        model_f0_untrimmed_ghz=untrimmed.f0_hz / 1e9,
        model_bw_untrimmed_mhz=untrimmed.bw_hz / 1e6,
        model_tune_v=model_trim.tune,
        model_pair_scale=model_trim.q,
        model_sweeps=model_trim.calls,
        model_f0_ghz=model_figures.f0_hz / 1e9,
        model_bw_mhz=model_figures.bw_hz / 1e6,
        model_gain_db=model_figures.gain_db,
        transistor_gain_db=transistor.gain_db,
        transistor_f0_ghz=transistor.f0_hz / 1e9,
        transistor_bw_mhz=transistor.bw_hz / 1e6,
        tune_v=result.tune,
        vq_v=result.q,
        gain_error_db=abs(model_figures.gain_db - transistor.gain_db),
        tone_gain_db=tone_db,
        small_signal_gain_db=small_signal_db,
        compression_db=small_signal_db - tone_db,
        model_tone_gain_db=model_tone_db,
        model_compression_db=model_small_signal_db - model_tone_db,
        sweeps=stage.sweeps,
    )

    # two tones on the model, at typical alone
    if corner != "tt":
        return 0
    decks = {}
    stops = {}
    for spacing, (f1, f2) in twotone.SPACINGS_HZ.items():
        for level, dbm in twotone.LEVELS_DBM.items():
            name = f"model_{spacing}_{level}"
            stops[name] = twotone.stop_time(f1, f2)
            source = twotone.tone_source(f1, f2, dbm, SOURCE_OHM)
            decks[name] = transient_deck(trimmed, source, stops[name], twotone.STEP_S, name, options=twotone.TIGHT)
    waves = run_transients(decks, stage.workdir, ["vout", "vin"], PARALLEL_RUNS)
    runs = {}
    for spacing in twotone.SPACINGS_HZ:
        for level, dbm in twotone.LEVELS_DBM.items():
            name = f"model_{spacing}_{level}"
            time, (vout, vin) = waves[name]
            runs[spacing, level] = {"time": time, "vout": vout, "vin": vin, "stop": stops[name], "dbm": dbm}
    figures, flagged = twotone.analyse(runs)
    report(**{f"model_{name}": value for name, value in figures.items()})

    # Off the 3:1 slope the intercept is no cubic extrapolation, so iip3_dbm stays unprinted and its
    # row reads as not measured, while the figures above still stand.
    if flagged:
        print(f"model IM3 slope is more than {intermod.SLOPE_TOLERANCE} dB/dB away from 3 at the "
              f"{' and '.join(flagged)} spacing, so iip3_dbm is not printed", file=sys.stderr)
        return 0
    report(iip3_dbm=twotone.worst_iip3(figures))
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except (SimulationError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
    report(cpu_s=cpu_seconds())
    sys.exit(status)
