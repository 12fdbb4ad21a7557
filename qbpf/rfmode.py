"""The kit's RF model (rfmode=1) on the extracted varactor fingers of tank_core."""

import re

from qbpf.spice import SimulationError

VARACTOR_NET = re.compile(r"vtune(__\S+)?$")
FINGERS = re.compile(r"\b(ng|nf)=(\S+)", re.I)
RFMODE = re.compile(r"\brfmode=", re.I)


def _logical_lines(text):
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


def with_rf_varactors(text):
    """Return the netlist with rfmode=1 on every varactor finger, and how many got it.

    The kit's gate and body terms are per instance, so a multi-finger varactor would get them once
    for all its fingers; such a device is refused rather than given a false Q.
    """
    out = []
    count = 0
    for line in _logical_lines(text):
        if is_varactor(line):
            fingers = FINGERS.search(line)
            if fingers and fingers.group(2) not in ("1", "1.0"):
                raise SimulationError(f"multi-finger varactor, rfmode=1 would be wrong on it: {line.strip()}")
            if RFMODE.search(line):
                raise SimulationError(f"varactor already carries rfmode: {line.strip()}")
            line = line.rstrip() + " rfmode=1"
            count += 1
        out.append(line)
    if count == 0:
        raise SimulationError("no varactor finger found for rfmode=1")
    return "\n".join(out) + "\n", count
