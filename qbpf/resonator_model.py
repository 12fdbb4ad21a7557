"""Decks of the Verilog-A resonator model, with the stage's source and mixer load."""

from dataclasses import dataclass, fields, replace
from pathlib import Path

from qbpf.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "resonator.osdi"


@dataclass(frozen=True)
class ModelParameters:
    """The model's parameters, named as in the Verilog-A source, in SI units."""

    gm: float
    r_in: float
    l: float
    g_tank: float
    c_fix: float
    v_tune: float
    u_ref: float
    c_v0: float
    c_v1: float
    c_v2: float
    c_v3: float
    c_v4: float
    c_x2: float
    c_x4: float
    i_pair_max: float
    v_pair: float
    shape: int
    a_f: float
    v_f: float
    r_tune: float
    c_tune: float

    def card(self):
        values = " ".join(f"{field.name}={getattr(self, field.name):.9g}" for field in fields(self))
        return f".model stage_model resonator {values}"

    def with_controls(self, v_tune, pair_scale, i_pair_max):
        """The same model at another V_tune and with the pair's current scaled from ``i_pair_max``."""
        return replace(self, v_tune=v_tune, i_pair_max=pair_scale * i_pair_max)


def deck(parameters, control, source, source_ohm, load_farad, options=""):
    """Deck text of the model between the stage's differential source and its mixer load."""
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing: build the model with make model")
    return f"""* resonator model
{parameters.card()}
{options}

{source}
rsrcp srcp inp {source_ohm / 2}
rsrcn srcn inn {source_ohm / 2}

nstage inp inn outp outn 0 stage_model

cloadp outp 0 {load_farad}
cloadn outn 0 {load_farad}

.control
pre_osdi {OSDI}
{control}
.endc
.end
"""

