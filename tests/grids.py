"""Time grids like ngspice's for the waveform tests."""

import numpy as np


def jittered_time(t_stop, step, seed):
    # uneven steps between half and one and a half of step
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, size=int(1.2 * t_stop / step))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_stop]
