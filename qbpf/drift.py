"""f0 and bandwidth with both controls held, and the drift of f0 from a straight-line fit."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ("f0_hz", "bw_hz", "stable")


class PointsError(ValueError):
    """A points file is missing or garbled, or its points can't give a drift."""


@dataclass(frozen=True)
class HeldPoint:
    x: float
    f0_hz: float
    bw_hz: float
    stable: bool


def write_points(path, variable, points):
    """Write ``(x, AcFigures)`` points as CSV, headed by ``variable`` and the figure columns."""
    lines = [",".join((variable,) + COLUMNS)]
    for x, figures in points:
        lines.append(f"{float(x)!r},{float(figures.f0_hz)!r},{float(figures.bw_hz)!r},{int(figures.stable)}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_points(path, variable):
    path = Path(path)
    if not path.is_file():
        raise PointsError(f"{path}: points file is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    header = ",".join((variable,) + COLUMNS)
    if not lines or lines[0].strip() != header:
        raise PointsError(f"{path}: first line must be {header!r}")

    points = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 4:
            raise PointsError(f"{path}:{number}: {len(fields)} fields, expected 4")
        try:
            x, f0, bw = (float(field) for field in fields[:3])
        except ValueError:
            raise PointsError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in (x, f0, bw)):
            raise PointsError(f"{path}:{number}: NaN or infinity in {line.strip()!r}")
        if fields[3].strip() not in ("0", "1"):
            raise PointsError(f"{path}:{number}: stable must be 0 or 1, not {fields[3].strip()!r}")
        points.append(HeldPoint(x, f0, bw, fields[3].strip() == "1"))
    if len(points) < 2:
        raise PointsError(f"{path}: {len(points)} points, a fit needs at least two")
    return points


def slope(xs, ys):
    """Least-squares slope of a straight line through ``(xs, ys)``."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if xs.ndim != 1 or xs.shape != ys.shape:
        raise PointsError("x and y must be 1-D arrays of one length")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise PointsError("NaN or infinity among the points")
    if np.unique(xs).size < 2:
        raise PointsError("a slope needs at least two distinct x values")
    centred = xs - xs.mean()
    return float(np.dot(centred, ys - ys.mean()) / np.dot(centred, centred))


def f0_drift_mhz(points):
    """f0 drift in MHz per unit of x, fitted over held points that are all on the stable branch.

    A point off the stable branch has no usable f0 or bandwidth, so it raises
    instead of being fitted.
    """
    points = list(points)
    for point in points:
        if not point.stable:
            raise PointsError(f"off the stable branch at {point.x:g}")
    return slope([point.x for point in points], [point.f0_hz for point in points]) / 1e6
