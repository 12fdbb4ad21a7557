"""The extracted tank_core with what Magic and the kit's default model leave out: wiring TC1, the varactors'
RF model and their outer gate fringe."""

import re
from collections import Counter
from pathlib import Path
from typing import NamedTuple

from qbpf.spice import SimulationError

# the varactors' isolated p-well is tied to vtune, so its pieces carry that name
WELL_NET = "vtune"
FINGERS = re.compile(r"\b(ng|nf)=(\S+)", re.I)
MULTIPLIER = re.compile(r"\bm=(\S+)", re.I)
RFMODE = re.compile(r"\brfmode=", re.I)
TEMPERATURE_COEFFICIENT = re.compile(r"\btc1\s*=", re.I)
JUNCTION = re.compile(r"^(ad|as|pd|ps)=", re.I)
WIDTH = re.compile(r"^w=(\S+)$", re.I)
EXTRACTED = re.compile(r"^pre_layout=0$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)

# aluminium wiring, per kelvin from the simulator's nominal temperature
WIRING_TC1 = 3.5e-3

# Outer gate fringe, in F per um of finger width at each gate edge. With pre_layout=0 the kit's RF
# model drops it from 2e-16 (cfrw of the default model) to 1e-18 and leaves it to the extraction,
# but Magic's rules for the kit hold no coupling between poly and diffusion at all. We put the
# difference back between gate and drain and between gate and source, over the default card's
# charge width (w - 10 nm). That is 1.986 fF for a 5 um finger, the step that the same change of
# cfrw makes on the default model.
FRINGE_PER_UM = 2e-16 - 1e-18
FRINGE_WIDTH_OFFSET_UM = -0.01

SCHEMATIC = Path(__file__).resolve().parents[1] / "build" / "netlists" / "tank_core.spice"


class CoreNetlist(NamedTuple):
    text: str
    varactors: int
    resistors: int
    instances: int = 0


def logical_lines(text):
    """Netlist lines with SPICE continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def net(node):
    """The net of an extracted node: Magic names the RC pieces of net N as N__suffix."""
    return node.split("__")[0]


def is_varactor(line):
    """An sg13_lv_nmos instance whose body sits on the isolated well (vtune or one of its RC pieces)."""
    tokens = line.split()
    if len(tokens) < 6 or not tokens[0][:1].upper() == "X" or tokens[5].lower() != "sg13_lv_nmos":
        return False
    return net(tokens[4]) == WELL_NET


def is_wiring_resistor(line):
    """A bare R element, as Magic writes the wiring. The kit's resistors are X instances."""
    tokens = line.split()
    return len(tokens) >= 4 and tokens[0][:1].upper() == "R"


def spice_number(token):
    """A SPICE value such as 5u, 0.2e-6 or 1meg."""
    match = NUMBER.match(token)
    if not match:
        raise SimulationError(f"not a SPICE number: {token!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def fringe_capacitors(line, multiplier=1):
    """Gate-to-drain and gate-to-source capacitors for the outer fringe of one varactor instance."""
    tokens = line.split()
    name, drain, gate, source = tokens[:4]
    if not any(EXTRACTED.match(token) for token in tokens[6:]):
        raise SimulationError(f"varactor without pre_layout=0, so the RF model's fringe is not known: {line.strip()}")
    widths = [WIDTH.match(token).group(1) for token in tokens[6:] if WIDTH.match(token)]
    if len(widths) != 1:
        raise SimulationError(f"varactor without one width: {line.strip()}")
    width_um = spice_number(widths[0]) * 1e6
    if width_um <= -FRINGE_WIDTH_OFFSET_UM:
        raise SimulationError(f"varactor width {widths[0]} is too small for the fringe: {line.strip()}")
    edge = FRINGE_PER_UM * (width_um + FRINGE_WIDTH_OFFSET_UM) * multiplier
    return [f"Cfringe_d_{name} {gate} {drain} {edge:.6g}", f"Cfringe_s_{name} {gate} {source} {edge:.6g}"]


def merge_key(tokens):
    """Fingers in parallel: one gate node, drain, source and body on the same nets, the same size."""
    _, drain, gate, source, body, model, *parameters = tokens
    size = tuple(sorted(p.lower() for p in parameters if not JUNCTION.match(p)))
    return gate, net(drain), net(source), net(body), model.lower(), size


def carrier(group):
    """The finger whose terminals a merged group takes: the middle one of those on the group's most
    common drain and source nodes. A row's end finger can have a drain node of its own behind a
    resistor, and all of a row's current sent through it reads about 2 % more loss."""
    channels = [(line.split()[1], line.split()[3]) for line in group]
    counts = Counter(channels)
    common = max(counts.values())
    candidates = [line for line, channel in zip(group, channels) if counts[channel] == common]
    return candidates[(len(candidates) - 1) // 2]


def with_core_losses(text, rfmode=True, merge=True):
    """The extracted core with its wiring resistors following temperature and, with ``rfmode``, its
    varactor fingers on the kit's RF model.

    Every bare resistor gets tc1 = 3.5e-3/K. With ``rfmode`` every varactor finger gets rfmode=1 and
    the outer gate fringe that this model leaves out (see FRINGE_PER_UM), and a netlist without one
    fails. The kit's gate and body terms are per instance, so a multi-finger
    varactor would get them once for all its fingers; such a device is refused rather than given a
    false Q. With ``merge`` the fingers of each group in parallel (see merge_key) become one instance
    with m equal to their count, on the terminals of the finger that carrier picks, because the RF
    model's NQS nodes make hundreds of separate fingers slow. Returns the text with the number of
    fingers on the RF model, the number of resistors changed and the number of varactor instances
    written.
    """
    out = []
    groups = {}
    resistors = 0
    for line in logical_lines(text):
        if rfmode and is_varactor(line):
            fingers = FINGERS.search(line)
            if fingers and fingers.group(2) not in ("1", "1.0"):
                raise SimulationError(f"multi-finger varactor, rfmode=1 would be wrong on it: {line.strip()}")
            if RFMODE.search(line) or MULTIPLIER.search(line):
                raise SimulationError(f"varactor already carries rfmode or m: {line.strip()}")
            tokens = line.split()
            key = merge_key(tokens) if merge else (tokens[0],)
            if key not in groups:
                groups[key] = []
                out.append(key)
            groups[key].append(line.rstrip())
            continue
        if is_wiring_resistor(line):
            if TEMPERATURE_COEFFICIENT.search(line):
                raise SimulationError(f"wiring resistor already carries tc1: {line.strip()}")
            line = line.rstrip() + f" tc1={WIRING_TC1:g}"
            resistors += 1
        out.append(line)
    if rfmode and not groups:
        raise SimulationError("no varactor finger found for rfmode=1")

    # each group stands where its first finger stood
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        carried = carrier(group)
        lines.append(carried + (f" m={len(group)}" if len(group) > 1 else "") + " rfmode=1")
        lines.extend(fringe_capacitors(carried, len(group)))
    varactors = sum(len(group) for group in groups.values())
    return CoreNetlist("\n".join(lines) + "\n", varactors, resistors, len(groups))


def drawn_fingers(schematic=None):
    """Varactor fingers of the core's schematic netlist: fingers times m of each device in the well."""
    path = Path(schematic) if schematic is not None else SCHEMATIC
    if not path.is_file():
        raise SimulationError(f"{path} is missing: make netlists")
    total = 0
    for line in logical_lines(path.read_text()):
        if not is_varactor(line):
            continue
        fingers = FINGERS.search(line)
        multiplier = MULTIPLIER.search(line)
        try:
            total += round(float(fingers.group(2)) if fingers else 1) * round(float(multiplier.group(1)) if multiplier else 1)
        except ValueError:
            raise SimulationError(f"unreadable finger count: {line.strip()}") from None
    if total == 0:
        raise SimulationError(f"no varactor in {path}")
    return total


def check_fingers(core, schematic=None):
    """Refuse a written core whose fingers on the RF model are not the drawn count."""
    drawn = drawn_fingers(schematic)
    if core.varactors != drawn:
        raise SimulationError(f"{core.varactors} varactor fingers got the RF model, the schematic draws {drawn}")
    return core
