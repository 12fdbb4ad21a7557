"""The Q control alone: the bandwidth target at a fixed tune setting."""

import math

from qbpf.trim import BW_TOLERANCE_HZ

MAX_CALLS = 30

# steps from a prior slope before the search falls back on the end of the range
EXTRAPOLATIONS = 3


def _error(figures, target):
    # off the stable branch the band is narrower than any target
    if figures is None:
        return math.inf
    return figures.bw_hz - target if figures.stable else -math.inf


def set_bandwidth(measure, target, q_range, max_calls=MAX_CALLS, start=None, slope=None):
    """Find q with the -3 dB bandwidth within tolerance of ``target``, or None when no q in range gives it.

    ``measure(q)`` returns AcFigures, or raises ValueError when the band is too
    wide for the sweep to show both crossings, which happens only at the
    low-Q end. The bandwidth falls as q rises. We keep a bracket and take
    regula falsi steps inside it, halving the weight of an end that stays
    put (the Illinois rule), and bisect while an end carries no finite
    error. Returns ``(q, figures, calls)``.

    Without ``start`` the bracket begins at both ends of ``q_range``. With
    it, the first probe is ``start`` (a neighbouring setting's q), and the
    bracket is that point and the end of the range it points to. With a
    prior ``slope`` (bandwidth in Hz per unit of q) as well, the second
    probe is a Newton step from ``start`` on it, and the end of the range is
    probed only when that step does not cross the target.
    """
    calls = 0

    def probe(q):
        nonlocal calls
        calls += 1
        try:
            figures = measure(q)
        except ValueError:
            figures = None
        return figures, _error(figures, target)

    bottom, top = q_range
    if start is None:
        low, high = bottom, top
        low_figures, low_error = probe(low)
        if abs(low_error) <= BW_TOLERANCE_HZ:
            return low, low_figures, calls
        if low_error < 0.0:
            return None, low_figures, calls
        high_figures, high_error = probe(high)
        if abs(high_error) <= BW_TOLERANCE_HZ:
            return high, high_figures, calls
        if high_error > 0.0:
            return None, high_figures, calls
    else:
        if not bottom <= start <= top:
            raise ValueError(f"start {start} lies outside the range {bottom} to {top}")
        start_figures, start_error = probe(start)
        if abs(start_error) <= BW_TOLERANCE_HZ:
            return start, start_figures, calls
        # Newton on the prior slope, then secant steps while they stay on one side of the target
        for _ in range(EXTRAPOLATIONS if slope else 0):
            if not math.isfinite(start_error):
                break
            guess = min(max(start - start_error / slope, bottom), top)
            if guess == start:
                break
            guess_figures, guess_error = probe(guess)
            if abs(guess_error) <= BW_TOLERANCE_HZ:
                return guess, guess_figures, calls
            if (guess_error > 0.0) != (start_error > 0.0):
                return _bracketed(probe, (start, start_error), (guess, guess_error), calls, max_calls)
            if math.isfinite(guess_error) and guess_error != start_error:
                slope = (guess_error - start_error) / (guess - start)
            start, start_figures, start_error = guess, guess_figures, guess_error
        end = top if start_error > 0.0 else bottom
        if end == start:
            return None, start_figures, calls
        end_figures, end_error = probe(end)
        if abs(end_error) <= BW_TOLERANCE_HZ:
            return end, end_figures, calls
        if (end_error > 0.0) == (start_error > 0.0):
            return None, end_figures, calls
        return _bracketed(probe, (start, start_error), (end, end_error), calls, max_calls)
    return _bracketed(probe, (low, low_error), (high, high_error), calls, max_calls)


def _bracketed(probe, first, second, calls, max_calls):
    """Regula falsi with the Illinois rule between two probes whose errors differ in sign."""
    (low, low_error), (high, high_error) = sorted((first, second), key=lambda point: -point[1])
    low_weight = high_weight = 1.0
    last_side = None
    while calls < max_calls:
        if math.isfinite(low_error) and math.isfinite(high_error):
            weighted_low = low_error * low_weight
            weighted_high = high_error * high_weight
            q = low + (high - low) * weighted_low / (weighted_low - weighted_high)
        else:
            q = 0.5 * (low + high)
        figures, error = probe(q)
        calls += 1
        if abs(error) <= BW_TOLERANCE_HZ:
            return q, figures, calls
        if error > 0.0:
            low, low_error = q, error
            high_weight = 0.5 if last_side == "low" else 1.0
            low_weight = 1.0
            last_side = "low"
        else:
            high, high_error = q, error
            low_weight = 0.5 if last_side == "high" else 1.0
            high_weight = 1.0
            last_side = "high"
    raise RuntimeError(f"bandwidth not within tolerance after {calls} calls")
