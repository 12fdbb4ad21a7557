"""The stage with no current into its tail mirror: the pair is off and every other load stays on the tank."""

import re

from qbpf.spice import SimulationError, read_measures, read_wrdata
from qbpf.stage import OPERATING_POINT, ROOT

RESONATOR = ROOT / "spice" / "resonator.sp"
CELL = "resonator_tail_off"

SUBCKT = re.compile(r"^\.subckt resonator (.*?)^\.ends resonator[ \t]*$", re.M | re.S)
QCTL = re.compile(r"^(xqctl \S+ \S+ )itail( \S+ \S+ qctl)[ \t]*$", re.M)
INSTANCE = re.compile(r"^(xdut(?: \S+){8}) resonator[ \t]*$", re.M)

# The Q control still works into a 0 V source of its own, so that its branches and the supply
# current stay close to the stage's, and its output can be read.
TAIL_OFF = """* Q control's output on a source of its own, no current into the tail mirror
vqctl_out qctl_out vss 0
itail_off vdd itail 0
"""


def on_tail(line):
    tokens = line.split()
    return bool(tokens) and tokens[0].lower().startswith("x") and "itail" in tokens[1:]


def tail_off_cell(text):
    """The subcircuit ``resonator_tail_off``, made from the resonator's definition in ``text``."""
    matches = SUBCKT.findall(text)
    if len(matches) != 1:
        raise SimulationError(f"{len(matches)} definitions of the resonator subcircuit, one expected")
    body, count = QCTL.subn(r"\1qctl_out\2", matches[0])
    if count != 1:
        raise SimulationError(f"{count} Q control instances driving itail in the resonator, one expected")
    if not any(on_tail(line) for line in body.splitlines()):
        raise SimulationError("no instance besides the Q control is on itail in the resonator")
    return f".subckt {CELL} {body}{TAIL_OFF}.ends {CELL}\n"


def tail_off_deck(deck_text):
    """A stage deck with its resonator instance swapped for the tail-off cell.

    The deck must already hold the cell's definition (Stage.deck takes it as ``options``).
    """
    text, count = INSTANCE.subn(rf"\1 {CELL}", deck_text)
    if count != 1:
        raise SimulationError(f"{count} resonator instances named xdut in the stage deck, one expected")
    if f".subckt {CELL} " not in text:
        raise SimulationError(f"the stage deck holds no definition of {CELL}")
    return text


def sweep(stage, setting, q, points, start, stop):
    """One AC run of the stage with the tail off.

    Returns frequency, gain from the pins to the load, and the Q control's output current.
    """
    stage.sweeps += 1
    name = f"tail_off{stage.runs + 1:03d}"
    control = f"""{OPERATING_POINT}
let iqctl = i(v.xdut.vqctl_out)
print iqctl
ac lin {points} {start} {stop}
let h = v(outp,outn)/v(inp,inn)
wrdata {name}.txt h"""
    resonator = RESONATOR.read_text()
    deck_text = stage.deck(setting, q, control, options=tail_off_cell(resonator))
    log_text, _ = stage.run(tail_off_deck(deck_text), "tail_off", check=True)
    current = read_measures(log_text, ["iqctl"])["iqctl"]
    freq, (h,) = read_wrdata(stage.workdir / f"{name}.txt", ["h"])
    return freq, h, current
