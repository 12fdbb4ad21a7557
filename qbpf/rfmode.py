"""The extracted tank_core with the losses that Magic and the kit's default model leave out."""

import re
from typing import NamedTuple

from qbpf.spice import SimulationError

VARACTOR_NET = re.compile(r"vtune(__\S+)?$")
FINGERS = re.compile(r"\b(ng|nf)=(\S+)", re.I)
RFMODE = re.compile(r"\brfmode=", re.I)
TEMPERATURE_COEFFICIENT = re.compile(r"\btc1\s*=", re.I)

# aluminium wiring, per kelvin from the simulator's nominal temperature
WIRING_TC1 = 3.5e-3


class CoreNetlist(NamedTuple):
    text: str
    varactors: int
    resistors: int


def logical_lines(text):
    """Netlist lines with SPICE continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_varactor(line):
    """An sg13_lv_nmos instance whose drain, source and body all sit on vtune (or its RC pieces)."""
    tokens = line.split()
    if len(tokens) < 6 or not tokens[0][:1].upper() == "X" or tokens[5].lower() != "sg13_lv_nmos":
        return False
    drain, _, source, body = tokens[1:5]
    return all(VARACTOR_NET.match(net) for net in (drain, source, body))


def is_wiring_resistor(line):
    """A bare R element, as Magic writes the wiring. The kit's resistors are X instances."""
    tokens = line.split()
    return len(tokens) >= 4 and tokens[0][:1].upper() == "R"


def with_core_losses(text, rfmode=True):
    """The extracted core with its wiring resistors following temperature and, with ``rfmode``, its
    varactor fingers on the kit's RF model.

    Every bare resistor gets tc1 = 3.5e-3/K. With ``rfmode`` every varactor finger gets rfmode=1, and a
    netlist without one fails. The kit's gate and body terms are per instance, so a multi-finger
    varactor would get them once for all its fingers; such a device is refused rather than given a
    false Q. Returns the text with the counts of varactors and resistors changed.
    """
    out = []
    varactors = 0
    resistors = 0
    for line in logical_lines(text):
        if rfmode and is_varactor(line):
            fingers = FINGERS.search(line)
            if fingers and fingers.group(2) not in ("1", "1.0"):
                raise SimulationError(f"multi-finger varactor, rfmode=1 would be wrong on it: {line.strip()}")
            if RFMODE.search(line):
                raise SimulationError(f"varactor already carries rfmode: {line.strip()}")
            line = line.rstrip() + " rfmode=1"
            varactors += 1
        elif is_wiring_resistor(line):
            if TEMPERATURE_COEFFICIENT.search(line):
                raise SimulationError(f"wiring resistor already carries tc1: {line.strip()}")
            line = line.rstrip() + f" tc1={WIRING_TC1:g}"
            resistors += 1
        out.append(line)
    if rfmode and varactors == 0:
        raise SimulationError("no varactor finger found for rfmode=1")
    return CoreNetlist("\n".join(out) + "\n", varactors, resistors)
