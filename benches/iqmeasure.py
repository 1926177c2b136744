"""I/Q phase error, duty and cycle means from differential clock waveforms."""

import numpy as np

from measure import crossings

# share of a clock's AC power that its fundamental must hold, so that a flat, noisy or
# wrong-frequency input fails instead of giving a phase
MIN_FUNDAMENTAL_SHARE = 0.5
GRID_POINTS = 256


def _trace(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"{name}: time and signal differ in shape: {t.shape} and {v.shape}")
    if len(t) < 3:
        raise ValueError(f"{name}: too few points ({len(t)})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"{name}: nan or inf in the trace")
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{name}: time goes backwards")
    return t, v


def whole_cycles(t, v, start=None, stop=None):
    """Rising zero crossings of v that bound whole cycles inside [start, stop]."""
    t, v = _trace(t, v, "clock")
    edges = crossings(t, v, 0.0, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 3:
        raise ValueError(f"too few rising edges for whole cycles: {len(edges)} in [{start}, {stop}]")
    periods = np.diff(edges)
    median = np.median(periods)
    if periods.max() > 1.5 * median or periods.min() < median / 1.5:
        raise ValueError(f"cycles from {periods.min():.4g} to {periods.max():.4g} s against a median of "
                         f"{median:.4g} s: missing edges or a garbled clock")
    return edges


def _fundamental(t, v, first, last, cycles, name):
    grid = np.linspace(first, last, cycles * GRID_POINTS, endpoint=False)
    samples = np.interp(grid, t, v)
    frequency = cycles / (last - first)
    phasor = 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))
    ac_power = np.var(samples)
    if not ac_power > 0 or 0.5 * abs(phasor) ** 2 < MIN_FUNDAMENTAL_SHARE * ac_power:
        raise ValueError(f"{name}: no clear fundamental at {frequency:.6g} Hz "
                         f"({0.5 * abs(phasor) ** 2:.3g} of {ac_power:.3g} V^2)")
    return phasor


def iq_phase_error(t, i_diff, q_diff, start=None, stop=None):
    """Lag of Q's fundamental behind I's, less 90 deg, over whole cycles of I, in (-180, 180]."""
    t, i_diff = _trace(t, i_diff, "I")
    _, q_diff = _trace(t, q_diff, "Q")
    edges = whole_cycles(t, i_diff, start, stop)
    cycles = len(edges) - 1
    i_phasor = _fundamental(t, i_diff, edges[0], edges[-1], cycles, "I")
    q_phasor = _fundamental(t, q_diff, edges[0], edges[-1], cycles, "Q")
    lag = np.degrees(np.angle(i_phasor * np.conj(q_phasor)))
    error = lag - 90.0
    return float(error + 360.0 if error <= -180.0 else error)


def duty(t, v_p, v_n, start=None, stop=None):
    """Share of each period with v_p above v_n, averaged over whole cycles."""
    t, v_p = _trace(t, v_p, "positive side")
    _, v_n = _trace(t, v_n, "negative side")
    difference = v_p - v_n
    rises = whole_cycles(t, difference, start, stop)
    falls = crossings(t, difference, 0.0, "fall")
    high = 0.0
    for first, last in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < last)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling edges in the cycle from {first:.6g} s: garbled clock")
        high += inside[0] - first
    return float(high / (rises[-1] - rises[0]))


def cycle_mean(t, v, edges):
    """Time average of v from the first to the last of the given edges."""
    t, v = _trace(t, v, "signal")
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or not edges[-1] > edges[0]:
        raise ValueError("a cycle mean needs at least two increasing edges")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError(f"edges [{edges[0]:.6g}, {edges[-1]:.6g}] outside the trace [{t[0]:.6g}, {t[-1]:.6g}]")
    inner = (t > edges[0]) & (t < edges[-1])
    grid = np.concatenate(([edges[0]], t[inner], [edges[-1]]))
    values = np.interp(grid, t, v)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (edges[-1] - edges[0]))
