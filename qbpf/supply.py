"""Spread of f0 and bandwidth over the supply range with the controls held."""

from dataclasses import dataclass


@dataclass(frozen=True)
class SupplySpread:
    bw_min_hz: float
    bw_max_hz: float
    f0_shift_hz: float


def supply_spread(points, f0_target_hz):
    """Least and greatest bandwidth and the largest f0 distance from target, over ``(vdd, AcFigures)`` points.

    A point off the stable branch has no meaningful bandwidth, so it raises
    ValueError instead of being ranked.
    """
    points = list(points)
    if not points:
        raise ValueError("no supply points")
    for vdd, figures in points:
        if not figures.stable:
            raise ValueError(f"off the stable branch at {vdd} V")
    bandwidths = [figures.bw_hz for _, figures in points]
    return SupplySpread(
        bw_min_hz=min(bandwidths),
        bw_max_hz=max(bandwidths),
        f0_shift_hz=max(abs(figures.f0_hz - f0_target_hz) for _, figures in points),
    )
