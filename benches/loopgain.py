"""Loop gain of the fitted charge-pump loop at a lock point, and the worst of several."""

import math

import control
import numpy as np

DIVIDER = 32
BANDS = 16
WINDOW_NAMES = ("lo", "mid", "hi")


def positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be finite and positive, not {value}")
    return value


def fitted(params, name):
    if name not in params:
        raise ValueError(f"fit has no {name}")
    try:
        value = float(params[name])
    except (TypeError, ValueError):
        raise ValueError(f"fit value {name} is not a number: {params[name]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"fit value {name} is {value}")
    return value


def window(params):
    controls = [fitted(params, f"fit_win_{name}") for name in WINDOW_NAMES]
    if not controls[0] < controls[1] < controls[2]:
        raise ValueError(f"fit window out of order: {controls}")
    return controls


# Tuning curve as the oscillator model has it: through the three points of a band, two parabolas that
# meet at the centre with the slope fit_mid_ratio times the band's mean slope over the window (the
# measured centre gain), continued beyond the window as straight lines with the end slopes

def vco_point(params, band, vctrl):
    """(frequency at the taps in Hz, local gain in Hz/V) of a band at vctrl."""
    if int(band) != band or not 0 <= band < BANDS:
        raise ValueError(f"no band {band}")
    vctrl = float(vctrl)
    if not math.isfinite(vctrl):
        raise ValueError(f"vctrl is {vctrl}")
    low, mid, high = window(params)
    f_low, f_mid, f_high = (fitted(params, f"fit_f_b{int(band)}_{name}") for name in WINDOW_NAMES)
    ratio = positive("fit_mid_ratio", fitted(params, "fit_mid_ratio"))
    centre = ratio * (f_high - f_low) / (high - low)
    end, f_end = (low - mid, f_low) if vctrl < mid else (high - mid, f_high)
    curvature = (f_end - f_mid - centre * end) / end ** 2
    offset = vctrl - mid
    if offset / end > 1:
        slope = centre + 2 * curvature * end
        return f_mid + centre * end + curvature * end ** 2 + slope * (offset - end), slope
    return f_mid + centre * offset + curvature * offset ** 2, centre + 2 * curvature * offset


def pump_current(params, vctrl):
    """Mean of the up and down currents at vctrl, straight lines over the window and held outside."""
    controls = window(params)
    currents = []
    for kind in ("iup", "idn"):
        values = [positive(f"fit_{kind}_{name}", fitted(params, f"fit_{kind}_{name}")) for name in WINDOW_NAMES]
        currents.append(float(np.interp(vctrl, controls, values)))
    return 0.5 * sum(currents)


# Loop gain

def loop_gain(icp, r, c1, c2, kvco, divider=DIVIDER):
    """Open-loop gain in s (rad/s): pump Icp/2pi into the filter's impedance, oscillator 2pi Kvco/s
    at the taps, divided by N. kvco in Hz/V."""
    icp, r, c1, c2, kvco, divider = (positive(name, value) for name, value in
                                     (("icp", icp), ("r", r), ("c1", c1), ("c2", c2), ("kvco", kvco),
                                      ("divider", divider)))
    s = control.tf("s")
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))
    return icp * kvco * impedance / (divider * s)


def margins(icp, r, c1, c2, kvco, divider=DIVIDER):
    """(phase margin in deg, unity-gain crossover in Hz) of the loop gain."""
    gain = loop_gain(icp, r, c1, c2, kvco, divider)
    _, phase_margin, _, crossover = control.margin(gain)
    if not (math.isfinite(phase_margin) and math.isfinite(crossover) and crossover > 0):
        raise ValueError(f"loop gain has no unity-gain crossover (margin {phase_margin}, crossover {crossover})")
    return float(phase_margin), float(crossover) / (2 * math.pi)


def lock_point(params, band, vctrl):
    """Figures of the loop at a lock point, from the fitted tuning table, pump and filter."""
    frequency, kvco = vco_point(params, band, vctrl)
    if not kvco > 0:
        raise ValueError(f"band {band} has no positive gain at {vctrl:.3f} V: {kvco:g} Hz/V")
    icp = pump_current(params, vctrl)
    r, c1, c2 = (positive(name, fitted(params, f"fit_{name}")) for name in ("r", "c1", "c2"))
    phase_margin, crossover = margins(icp, r, c1, c2, kvco)
    return {"band": int(band), "vctrl": float(vctrl), "frequency": frequency, "kvco": kvco, "icp": icp,
            "phase_margin_deg": phase_margin, "bandwidth_hz": crossover}


def worst(points, key="phase_margin_deg"):
    """The point with the lowest value of key."""
    points = list(points)
    if not points:
        raise ValueError("no lock points to choose the worst from")
    for point in points:
        if key not in point or not math.isfinite(point[key]):
            raise ValueError(f"lock point without a finite {key}: {point}")
    return min(points, key=lambda point: point[key])
