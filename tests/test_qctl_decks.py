import os
import shutil
from pathlib import Path

import pytest

from qbpf.spice import SimulationError, read_measures, run_ngspice

ROOT = Path(__file__).parent.parent
SINGLE_THREAD = {**os.environ, "OMP_NUM_THREADS": "1"}
OSDI_MODELS = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

# bias outputs into the decks' held nodes, and a DC path for iq
BIAS = """
.subckt bias ilna ifol iq vdd vss
ilna vdd ilna 100u
ifol vdd ifol 100u
iq vdd iq 100u
.ends bias
"""

# the 16:1 tail mirror as two current-controlled sources, one per tank node
MIRROR = """
vsense itail vss 0
fp tankp vss vsense 8
fn tankn vss vsense 8
rtune vtune vss 100k
"""

RANGE_FIGURES = ["tail_vq5_ma", "tail_vq80_ma", "tail_vq95_ma", "vq_1p2ma_v", "vq_1p6ma_v", "vq_2ma_v",
                 "slope_1p2ma_ma_per_v", "slope_1p6ma_ma_per_v", "slope_2ma_ma_per_v", "vq_settings_low_v",
                 "vq_settings_high_v", "slope_settings_max_ma_per_v", "slope_settings_min_ma_per_v"]


def qctl_stand_in(current):
    """An ideal Q control: the current from vdd into itail is the expression ``current`` of v(vq)."""
    return f"""
.subckt qctl vq iq itail vdd vss
bout vdd itail i = {current}
riq iq vss 5k
.ends qctl
"""


def piecewise(points):
    """A pwl expression of v(vq) through (vq, itail) points, flat beyond the last."""
    pairs = ", ".join(f"{vq:.6g}, {current:.6g}" for vq, current in points)
    return f"pwl(v(vq), {pairs})"


def run_deck(tmp_path, deck, qctl, tank_core, corner, name):
    """A qctl block deck with stand-in cells, run as make qctl runs it, two levels below the project."""
    workdir = tmp_path / "build" / "blocks"
    workdir.mkdir(parents=True, exist_ok=True)
    (tmp_path / "spice").mkdir(exist_ok=True)
    shutil.copy(ROOT / "spice/inductor.sp", tmp_path / "spice/inductor.sp")
    (workdir / "qctl_corner.spice").write_text(corner)
    (workdir / "bias.spice").write_text(BIAS)
    (workdir / "qctl.spice").write_text(qctl)
    (workdir / "tank_core.spice").write_text(tank_core)
    return run_ngspice((ROOT / "benches" / deck).read_text(), workdir, name, env=SINGLE_THREAD)


def kit_corner(tmp_path):
    """The typical corner from the kit's MOS library, with its models loaded in the run folder."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    spiceinit = ["set num_threads=1"] + [f"osdi {models / 'osdi' / name}.osdi" for name in OSDI_MODELS]
    workdir = tmp_path / "build" / "blocks"
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    return f".lib {models / 'models/cornerMOSlv.lib'} mos_tt\n.temp 27\n.param supply=1.2\n"


PLAIN_CORNER = ".temp 27\n.param supply=1.2\n.param settings_low=1.4 settings_high=1.6\n"
PLAIN_CORE = f".subckt tank_core tankp tankn vtune itail vdd vss\n{MIRROR}.ends tank_core\n"


def test_range_of_a_linear_control(tmp_path):
    # 300 uA/V into itail is 4.8 mA/V of tail
    log = run_deck(tmp_path, "qctl_range.sp", qctl_stand_in("300u * v(vq)"), PLAIN_CORE, PLAIN_CORNER, "range")
    values = read_measures(log, RANGE_FIGURES)
    for percent in (5, 80, 95):
        assert values[f"tail_vq{percent}_ma"] == pytest.approx(4.8 * percent / 100 * 1.2, rel=1e-3)
    for tail, name in ((1.2, "1p2ma"), (1.6, "1p6ma"), (2, "2ma")):
        assert values[f"vq_{name}_v"] == pytest.approx(tail / 4.8, rel=1e-3)
        assert values[f"slope_{name}_ma_per_v"] == pytest.approx(4.8, rel=1e-3)
    assert values["vq_settings_low_v"] == pytest.approx(1.4 / 4.8, rel=1e-3)
    assert values["vq_settings_high_v"] == pytest.approx(1.6 / 4.8, rel=1e-3)
    assert values["slope_settings_max_ma_per_v"] == pytest.approx(4.8, rel=1e-3)
    assert values["slope_settings_min_ma_per_v"] == pytest.approx(4.8, rel=1e-3)


@pytest.mark.parametrize("first, second", [(400e-6, 200e-6), (200e-6, 400e-6)])
def test_settings_band_slopes_in_either_order(tmp_path, first, second):
    # the slope changes at 1.5 mA of tail, inside the band; 1 mA/V into itail below 1 mA of tail and
    # above 2.5 mA is steeper than both and must stay out of the band's figures
    steep = 1e-3
    points = [(0.0, 0.0)]
    for tail_ma, slope in ((1.0, steep), (1.5, first), (2.5, second), (4.0, steep)):
        vq, current = points[-1]
        points.append((vq + (tail_ma / 16e3 - current) / slope, tail_ma / 16e3))
    points.append((points[-1][0] + 1, points[-1][1] + steep))
    log = run_deck(tmp_path, "qctl_range.sp", qctl_stand_in(piecewise(points)), PLAIN_CORE, PLAIN_CORNER,
                   "range")
    values = read_measures(log, ["slope_settings_max_ma_per_v", "slope_settings_min_ma_per_v"])
    assert values["slope_settings_max_ma_per_v"] == pytest.approx(16e3 * max(first, second), rel=1e-2)
    assert values["slope_settings_min_ma_per_v"] == pytest.approx(16e3 * min(first, second), rel=1e-2)


def test_tail_that_misses_a_point_fails(tmp_path):
    # 100 uA/V reaches 1.9 mA of tail at 1.2 V, short of 2 mA
    with pytest.raises(SimulationError):
        log = run_deck(tmp_path, "qctl_range.sp", qctl_stand_in("100u * v(vq)"), PLAIN_CORE, PLAIN_CORNER, "range")
        read_measures(log, RANGE_FIGURES)


def test_settings_band_out_of_reach_fails(tmp_path):
    corner = ".temp 27\n.param supply=1.2\n.param settings_low=6 settings_high=7\n"
    with pytest.raises(SimulationError):
        log = run_deck(tmp_path, "qctl_range.sp", qctl_stand_in("300u * v(vq)"), PLAIN_CORE, corner, "range")
        read_measures(log, RANGE_FIGURES)


def test_corner_without_settings_band_fails(tmp_path):
    with pytest.raises(SimulationError):
        log = run_deck(tmp_path, "qctl_range.sp", qctl_stand_in("300u * v(vq)"), PLAIN_CORE,
                       ".temp 27\n.param supply=1.2\n", "range")
        read_measures(log, RANGE_FIGURES)


# a kit NMOS in the pair's place, held at fixed terminal voltages
PAIR_CORE = f"""
.subckt tank_core tankp tankn vtune itail vdd vss
{MIRROR}
vgate gate vss 1.0
vsource source vss 0.4
xm1 gate gate source vss sg13_lv_nmos w=10u l=0.13u ng=2
.ends tank_core
"""


def test_tail_over_temperature_with_vq_held(tmp_path):
    # the stand-in's current rises 0.2 %/K from its 27 C value at a held vq
    current = "300u * v(vq) * (1 + 0.002 * (temper - 27))"
    log = run_deck(tmp_path, "qctl_held.sp", qctl_stand_in(current), PAIR_CORE, kit_corner(tmp_path),
                   "held")
    names = ["vq_1400ua_v", "tail_1400ua_27c_ma", "tail_ratio_1400ua_m40c", "tail_ratio_1400ua_85c",
             "vq_1800ua_v", "gm_1800ua_m40c_ms", "gm_1800ua_27c_ms", "gm_ratio_1800ua_m40c",
             "tail_ratio_1800ua_1p08v", "tail_ratio_1800ua_1p32v"]
    values = read_measures(log, names)
    assert values["vq_1400ua_v"] == pytest.approx(1.4 / 4.8, rel=1e-3)
    assert values["vq_1800ua_v"] == pytest.approx(1.8 / 4.8, rel=1e-3)
    assert values["tail_1400ua_27c_ma"] == pytest.approx(1.4, rel=1e-3)
    assert values["tail_ratio_1400ua_m40c"] == pytest.approx(1 - 0.002 * 67, rel=1e-3)
    assert values["tail_ratio_1400ua_85c"] == pytest.approx(1 + 0.002 * 58, rel=1e-3)
    assert values["gm_1800ua_27c_ms"] > 0
    assert values["gm_ratio_1800ua_m40c"] == pytest.approx(
        values["gm_1800ua_m40c_ms"] / values["gm_1800ua_27c_ms"], rel=1e-4)
    # the stand-in ignores VDD
    assert values["tail_ratio_1800ua_1p08v"] == pytest.approx(1, rel=1e-4)
    assert values["tail_ratio_1800ua_1p32v"] == pytest.approx(1, rel=1e-4)


# every probed device of the headroom deck as a kit device whose drain is a source, fixed or following vq
HEADROOM_CORE = f"""
.subckt tank_core tankp tankn vtune itail vdd vss
{MIRROR}
vgate gate vss 0.8
vd1 d1 vss 0.7
vd2 d2 vss 0.6
vdt dt vss 0.3
vdd1 dd vss 0.5
xm1 d1 gate vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xm2 d2 gate vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xmt dt gate vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmd dd gate vss vss sg13_lv_nmos w=10u l=0.5u ng=2
.ends tank_core
"""

# drain voltage against vss for each NMOS, and against the 1.2 V top for each PMOS; the followers' drains
# move with vq in opposite directions, so their least margins fall at opposite ends of the span
NMOS_DRAINS = {"xqctl.xmf": "0.1 + 0.5 * v(vq)", "xqctl.xmf2": "0.9 - 0.5 * v(vq)", "xqctl.xmh": "0.35",
               "xqctl.xmr": "0.45", "xqctl.xmq": "0.4", "xqctl.xmb": "0.55", "xqctl.xmbc": "0.65"}
PMOS_DRAINS = {"xqctl.xpo": "0.9", "xqctl.xps": "0.7", "xqctl.xpc": "0.5", "xqctl.xpt": "0.6",
               "xqctl.xpto": "0.8", "xqctl.xpq": "0.75", "xqctl.xpkt": "0.85", "xqctl.xpkq": "0.65"}


def headroom_qctl(leave_out=()):
    lines = [".subckt qctl vq iq itail vdd vss", "bout vdd itail i = 300u * v(vq)", "riq iq vss 5k",
             "vn ngate vss 0.6", "vp pgate vss 0.6", "vtop top vss 1.2"]
    for path, drain in NMOS_DRAINS.items():
        name = path.split(".")[1]
        if path not in leave_out:
            lines.append(f"b{name} {name}_d vss v = {drain}")
            lines.append(f"{name} {name}_d ngate vss vss sg13_lv_nmos w=4u l=0.5u ng=1")
    for path, drain in PMOS_DRAINS.items():
        name = path.split(".")[1]
        if path not in leave_out:
            lines.append(f"b{name} {name}_d vss v = {drain}")
            lines.append(f"{name} {name}_d pgate top top sg13_lv_pmos w=4u l=0.5u ng=1")
    return "\n".join(lines + [".ends qctl", ""])


def test_headroom_finds_each_device_least_margin(tmp_path):
    log = run_deck(tmp_path, "qctl_headroom.sp", headroom_qctl(), HEADROOM_CORE, kit_corner(tmp_path), "headroom")
    bottom, top = 0.05 * 1.2, 0.95 * 1.2
    # vds where the least margin falls, and the vq there (a constant drain ties, which reads the top)
    expected = {"xcore.xm1": (0.7, top), "xcore.xm2": (0.6, top), "xcore.xmt": (0.3, top),
                "xcore.xmd": (0.5, top), "xqctl.xmf": (0.1 + 0.5 * bottom, bottom),
                "xqctl.xmf2": (0.9 - 0.5 * top, top)}
    for path, drain in NMOS_DRAINS.items():
        if "v(vq)" not in drain:
            expected[path] = (float(drain), top)
    # a PMOS reads source to drain, from the 1.2 V top
    expected.update({path: (1.2 - float(drain), top) for path, drain in PMOS_DRAINS.items()})

    values = read_measures(log, ["tail_vq5_ma", "tail_vq95_ma"])
    assert values["tail_vq5_ma"] == pytest.approx(4.8 * bottom, rel=1e-3)
    assert values["tail_vq95_ma"] == pytest.approx(4.8 * top, rel=1e-3)
    for path, (vds, vq) in expected.items():
        names = [f"{kind}_{path}_v" for kind in ("margin", "margin_vq", "vds", "vdsat")]
        got = read_measures(log, names)
        assert got[f"vds_{path}_v"] == pytest.approx(vds, abs=1e-6), path
        assert got[f"margin_vq_{path}_v"] == pytest.approx(vq, abs=1e-6), path
        assert got[f"vdsat_{path}_v"] > 0, path
        assert got[f"margin_{path}_v"] == pytest.approx(vds - got[f"vdsat_{path}_v"], abs=1e-5), path


def test_headroom_without_a_device_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_deck(tmp_path, "qctl_headroom.sp", headroom_qctl(leave_out=("xqctl.xpkq",)), HEADROOM_CORE,
                 kit_corner(tmp_path), "headroom")
