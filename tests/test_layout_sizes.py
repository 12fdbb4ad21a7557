import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent

# schematic instance: script variables for its width, length and finger count
DEVICES = {
    "M1": ("pair_w", "pair_l", "pair_nf"),
    "M2": ("pair_w", "pair_l", "pair_nf"),
    "MT": ("tail_w", "tail_l", "tail_nf"),
    "MD": ("diode_w", "diode_l", "diode_nf"),
    "MV1": ("var_w", "var_l", "var_nf"),
    "MV2": ("var_w", "var_l", "var_nf"),
}


def script_sizes(text):
    return {name: float(value) for name, value in re.findall(r"^set (\w+) ([0-9.]+)\s*$", text, re.M)}


def schematic_params(text, name):
    match = re.search(r"\{name=" + name + r" ([^}]*)\}", text)
    if match is None:
        raise ValueError(f"no instance {name} in the schematic")
    return dict(re.findall(r"(\w+)=(\S+)", match.group(1)))


def micrometres(value):
    match = re.fullmatch(r"([0-9.]+)(u|e-6)", value)
    if match is None:
        raise ValueError(f"{value!r} is not in micrometres")
    return float(match.group(1))


def test_script_and_schematic_agree():
    sizes = script_sizes((ROOT / "layout/tank_core.tcl").read_text())
    schematic = (ROOT / "xschem/tank_core.sch").read_text()
    for name, (width, length, fingers) in DEVICES.items():
        params = schematic_params(schematic, name)
        assert micrometres(params["w"]) == pytest.approx(sizes[width]), name
        assert micrometres(params["l"]) == pytest.approx(sizes[length]), name
        assert int(params["ng"]) == sizes[fingers], name
    for name in ("C1", "C2"):
        params = schematic_params(schematic, name)
        assert micrometres(params["w"]) == pytest.approx(sizes["mim_w"]), name
        assert micrometres(params["l"]) == pytest.approx(sizes["mim_l"]), name
        assert int(params["m"]) == sizes["mim_m"], name


def test_a_changed_finger_count_is_seen():
    sizes = script_sizes("set pair_w 48\nset pair_nf 8\n")
    params = schematic_params("C {x.sym} 0 0 0 0 {name=M1 l=0.13u w=48u ng=12 m=1}", "M1")
    assert int(params["ng"]) != sizes["pair_nf"]


def test_missing_instance_and_unit_fail():
    with pytest.raises(ValueError):
        schematic_params("C {x.sym} 0 0 0 0 {name=M2 w=48u}", "M1")
    with pytest.raises(ValueError):
        micrometres("48n")
