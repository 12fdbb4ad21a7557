"""Calibration curves: tuning slope, point files, sweep windows and the onset of oscillation."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from qbpf import acfigures

COLUMNS = ("v_tune_v", "vq_v", "f0_ghz", "bw_mhz", "gain_db", "state")
STATES = ("stable", "unstable", "unresolved")
MISSING = "-"

# field, unit of its file column, format
FIELDS = (
    ("v_tune", 1.0, ".6f"),
    ("vq", 1.0, ".6f"),
    ("f0_hz", 1e9, ".6f"),
    ("bw_hz", 1e6, ".4f"),
    ("gain_db", 1.0, ".3f"),
)

FLAT_TOLERANCE = 0.01
MAX_BISECTIONS = 16


class PointsError(RuntimeError):
    """A point file is missing or garbled."""


class OnsetError(RuntimeError):
    """The bisection ran out of steps before the bracket was narrow enough."""


@dataclass(frozen=True)
class Point:
    """One setting of both controls and what its sweep gave. Unknown numbers are nan."""

    v_tune: float
    vq: float
    f0_hz: float
    bw_hz: float
    gain_db: float
    state: str

    @property
    def resolved(self):
        return self.state != "unresolved"

    @property
    def stable(self):
        return self.state == "stable"


def measured(v_tune, vq, figures):
    return Point(v_tune, vq, figures.f0_hz, figures.bw_hz, figures.gain_db,
                 "stable" if figures.stable else "unstable")


def unresolved(v_tune, vq):
    return Point(v_tune, vq, math.nan, math.nan, math.nan, "unresolved")


# point files
def _token(value, unit, style):
    return MISSING if math.isnan(value) else f"{value / unit:{style}}"


def write_points(path, points, title):
    """One row a point, headed by ``title`` as a comment and the column names."""
    lines = [f"# {title}", " ".join(COLUMNS)]
    for point in points:
        numbers = [_token(getattr(point, name), unit, style) for name, unit, style in FIELDS]
        lines.append(" ".join([*numbers, point.state]))
    Path(path).write_text("\n".join(lines) + "\n")


def _number(token, where):
    if token == MISSING:
        return math.nan
    try:
        value = float(token)
    except ValueError:
        raise PointsError(f"{where}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise PointsError(f"{where}: {token!r} is not finite")
    return value


def read_points(path):
    """The points of a file written by ``write_points``.

    A stable or unstable row must give every number. An unresolved row may
    leave any of them out as ``-``, but not both controls.
    """
    path = Path(path)
    if not path.is_file():
        raise PointsError(f"{path}: point file is missing")
    rows = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise PointsError(f"{path}: no column names")
    number, header = rows[0]
    if tuple(header) != COLUMNS:
        raise PointsError(f"{path}:{number}: columns {' '.join(header)}, expected {' '.join(COLUMNS)}")
    if len(rows) == 1:
        raise PointsError(f"{path}: no points")

    points = []
    for number, tokens in rows[1:]:
        where = f"{path}:{number}"
        if len(tokens) != len(COLUMNS):
            raise PointsError(f"{where}: {len(tokens)} columns, expected {len(COLUMNS)}")
        *numbers, state = tokens
        if state not in STATES:
            raise PointsError(f"{where}: state {state!r} is none of {', '.join(STATES)}")
        values = {name: _number(token, where) * unit for token, (name, unit, _) in zip(numbers, FIELDS)}
        if state != "unresolved" and MISSING in numbers:
            raise PointsError(f"{where}: a {state} point must give every number")
        if math.isnan(values["v_tune"]) and math.isnan(values["vq"]):
            raise PointsError(f"{where}: neither control is given")
        points.append(Point(state=state, **values))
    return points


# slope
def slope_at(points, x):
    """dy/dx at ``x`` of the parabola through three ``(x, y)`` points."""
    points = list(points)
    if len(points) != 3:
        raise ValueError(f"need three points, got {len(points)}")
    xs = np.array([point[0] for point in points], dtype=float)
    ys = np.array([point[1] for point in points], dtype=float)
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys)) and math.isfinite(x)):
        raise ValueError("a point is not finite")
    if np.min(np.diff(np.sort(xs))) <= 0.0:
        raise ValueError("two points share one x")
    if not xs.min() <= x <= xs.max():
        raise ValueError(f"{x} lies outside the points")
    _, linear, _ = np.polyfit(xs - x, ys, 2)
    return float(linear)


# sweep windows
@dataclass(frozen=True)
class Window:
    points: int
    start: float
    stop: float

    def __str__(self):
        return f"{self.start / 1e9:.3f} to {self.stop / 1e9:.3f} GHz"


def window_figures(freq, h):
    """AcFigures of a sweep that need not reach the rejection frequency, whose ``reject_db`` is nan."""
    return acfigures.ac_figures(freq, h, reject_hz=None)


def figures_in_windows(sweep, windows):
    """Figures from the first window that shows the peak and both -3 dB crossings.

    ``sweep(window)`` returns ``(freq, h)``. Raises ValueError naming every
    window when none shows them.
    """
    failures = []
    for window in windows:
        freq, h = sweep(window)
        try:
            return window_figures(freq, h)
        except ValueError as error:
            failures.append(f"{window}: {error}")
    if not failures:
        raise ValueError("no sweep window given")
    raise ValueError("; ".join(failures))


# tail off and onset
def flat(previous, current, tolerance=FLAT_TOLERANCE):
    """True when two stable points differ in bandwidth by at most ``tolerance`` of the first."""
    if not (previous.stable and current.stable):
        return False
    return abs(current.bw_hz - previous.bw_hz) <= tolerance * previous.bw_hz


@dataclass(frozen=True)
class Onset:
    stable: float
    unstable: float
    steps: int


def onset(is_stable, stable_at, unstable_at, resolution, max_steps=MAX_BISECTIONS):
    """Bisect between a stable and an unstable control value until they lie within ``resolution``.

    ``is_stable(x)`` is called once a step. The two ends may lie either way
    round. Raises OnsetError after ``max_steps`` steps.
    """
    if not (math.isfinite(stable_at) and math.isfinite(unstable_at)):
        raise ValueError("the bracket is not finite")
    if stable_at == unstable_at:
        raise ValueError(f"the bracket is empty at {stable_at}")
    if not resolution > 0.0:
        raise ValueError(f"resolution {resolution} must be positive")

    steps = 0
    while abs(unstable_at - stable_at) > resolution:
        if steps >= max_steps:
            raise OnsetError(f"bracket {stable_at:.6g} to {unstable_at:.6g} still wider than {resolution:g} "
                             f"after {steps} steps")
        middle = 0.5 * (stable_at + unstable_at)
        steps += 1
        if is_stable(middle):
            stable_at = middle
        else:
            unstable_at = middle
    return Onset(stable_at, unstable_at, steps)
