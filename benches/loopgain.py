"""Loop gain of the fitted charge-pump loop at a lock point, and the worst of several."""

import math

import control
import numpy as np

DIVIDER = 32
BANDS = 16
WINDOW_NAMES = ("lo", "mid", "hi")

# The phase detector acts once a reference period, which the loop gain takes as a delay of half a period
REF_PERIOD = 1 / 156.25e6
DELAY = REF_PERIOD / 2
PADE_ORDER = 3

# Step responses are built with time in microseconds, since in seconds the state-space matrices of
# the delayed loop overflow
STEP_UNIT = 1e-6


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


def lag_shares(params):
    """(fast, short, tau_short, tau_long) of the fitted oscillator's tuning lag. The long lag takes
    the rest of the gain."""
    fast, short = (fitted(params, f"fit_lag_{name}") for name in ("fast", "short"))
    taus = [positive(f"fit_lag_tau_{name}", fitted(params, f"fit_lag_tau_{name}")) for name in ("short", "long")]
    if not (0 <= fast <= 1 and 0 <= short <= 1 and fast + short <= 1 + 1e-9):
        raise ValueError(f"fit lag shares out of range: fast {fast}, short {short}")
    return (fast, short, *taus)


# Loop gain

def loop_gain(icp, r, c1, c2, kvco, divider=DIVIDER, lag=None, delay=0.0, unit=1.0):
    """Open-loop gain in s (rad per unit of time, in seconds): pump Icp/2pi into the filter's
    impedance, oscillator 2pi Kvco/s at the taps, divided by N. kvco in Hz/V. lag is (fast, short,
    tau_short, tau_long): the oscillator then passes fast of its gain at once, short through a lag of
    tau_short and the rest through one of tau_long. delay (s) is a Pade approximant."""
    icp, r, c1, c2, kvco, divider, unit = (positive(name, value) for name, value in
                                           (("icp", icp), ("r", r), ("c1", c1), ("c2", c2), ("kvco", kvco),
                                            ("divider", divider), ("unit", unit)))
    s = control.tf("s") / unit
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))
    gain = icp * kvco * impedance / (divider * s)
    if lag is not None:
        fast, short, tau_short, tau_long = lag
        if not (0 <= fast <= 1 and 0 <= short <= 1 and fast + short <= 1 + 1e-9):
            raise ValueError(f"lag shares out of range: fast {fast}, short {short}")
        tau_short, tau_long = positive("tau_short", tau_short), positive("tau_long", tau_long)
        rest = max(1 - fast - short, 0.0)
        gain = gain * (fast + short / (1 + s * tau_short) + rest / (1 + s * tau_long))
    delay = float(delay)
    if not (math.isfinite(delay) and delay >= 0):
        raise ValueError(f"delay must be finite and not negative, not {delay}")
    if delay > 0:
        numerator, denominator = control.pade(delay / unit, PADE_ORDER)
        gain = gain * control.tf(numerator, denominator)
    return gain


def margins(icp, r, c1, c2, kvco, divider=DIVIDER, lag=None, delay=0.0):
    """(phase margin in deg, unity-gain crossover in Hz) of the loop gain."""
    gain = loop_gain(icp, r, c1, c2, kvco, divider, lag, delay)
    _, phase_margin, _, crossover = control.margin(gain)
    if not (math.isfinite(phase_margin) and math.isfinite(crossover) and crossover > 0):
        raise ValueError(f"loop gain has no unity-gain crossover (margin {phase_margin}, crossover {crossover})")
    return float(phase_margin), float(crossover) / (2 * math.pi)


def error_step(times, icp, r, c1, c2, kvco, divider=DIVIDER, lag=None, delay=0.0):
    """Phase error after a unit step of the reference's phase at t = 0, 1/(1 + L), at times (s)."""
    times = np.asarray(times, dtype=float)
    if len(times) < 2 or not (np.all(np.isfinite(times)) and times[0] == 0 and np.all(np.diff(times) > 0)):
        raise ValueError("step response times must start at 0 and rise")
    gain = loop_gain(icp, r, c1, c2, kvco, divider, lag, delay, unit=STEP_UNIT)
    response = control.step_response(control.feedback(1, gain), T=times / STEP_UNIT).outputs
    response = np.asarray(response, dtype=float).reshape(-1)
    if not np.all(np.isfinite(response)):
        raise ValueError("closed-loop step response is not finite")
    return response


def overshoot(response):
    """How far a unit error step swings past zero, as a share of the step. The response must have
    settled near zero by its end."""
    response = np.asarray(response, dtype=float)
    if len(response) < 10 or not np.all(np.isfinite(response)):
        raise ValueError("error step response too short or not finite")
    tail = response[-max(len(response) // 10, 2):]
    if np.max(np.abs(tail)) > 0.05:
        raise ValueError(f"error step response ends {np.max(np.abs(tail)):.3f} of the step from zero")
    return float(max(-response.min(), 0.0))


def loop_values(params, band, vctrl):
    """The fitted loop's pump current, filter and local tuning gain at a lock point."""
    frequency, kvco = vco_point(params, band, vctrl)
    if not kvco > 0:
        raise ValueError(f"band {band} has no positive gain at {vctrl:.3f} V: {kvco:g} Hz/V")
    icp = pump_current(params, vctrl)
    r, c1, c2 = (positive(name, fitted(params, f"fit_{name}")) for name in ("r", "c1", "c2"))
    return frequency, {"icp": icp, "r": r, "c1": c1, "c2": c2, "kvco": kvco}


def lock_point(params, band, vctrl):
    """Figures of the loop at a lock point, from the fitted tuning table, lag, pump and filter. The
    margin without the lag keeps the delay."""
    frequency, values = loop_values(params, band, vctrl)
    phase_margin, crossover = margins(**values, lag=lag_shares(params), delay=DELAY)
    no_lag, _ = margins(**values, delay=DELAY)
    return {"band": int(band), "vctrl": float(vctrl), "frequency": frequency, "kvco": values["kvco"],
            "icp": values["icp"], "phase_margin_deg": phase_margin, "phase_margin_no_lag_deg": no_lag,
            "bandwidth_hz": crossover}


def worst(points, key="phase_margin_deg"):
    """The point with the lowest value of key."""
    points = list(points)
    if not points:
        raise ValueError("no lock points to choose the worst from")
    for point in points:
        if key not in point or not math.isfinite(point[key]):
            raise ValueError(f"lock point without a finite {key}: {point}")
    return min(points, key=lambda point: point[key])
