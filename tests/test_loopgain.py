import math

import numpy as np
import pytest

from loopgain import (DELAY, error_step, lag_shares, lock_point, loop_gain, margins, overshoot, pump_current,
                      vco_point, worst)

# Planned loop: 400 uA, 10 kOhm, 24 pF, 1.6 pF, 150 MHz/V, N = 32. With Cs = C1 C2 / (C1 + C2) the
# crossover solves Icp Kvco R / (N w) * sqrt(1 + 1/(w R C1)^2) / sqrt(1 + (w R Cs)^2) = 1 (the
# C1/(C1 + C2) factor cancels against the zero's), and the margin is atan(w R C1) - atan(w R Cs).
# Solved by iteration on that equation: w = 17.48 Mrad/s (2.782 MHz), margin 76.59 - 14.69 = 61.90 deg.
PLANNED = dict(icp=400e-6, r=10e3, c1=24e-12, c2=1.6e-12, kvco=150e6)
PLANNED_MARGIN = 61.90
PLANNED_CROSSOVER = 2.782e6


def table(**changes):
    params = {"fit_win_lo": 0.35, "fit_win_mid": 0.85, "fit_win_hi": 1.35,
              "fit_iup_lo": 420e-6, "fit_iup_mid": 400e-6, "fit_iup_hi": 380e-6,
              "fit_idn_lo": 380e-6, "fit_idn_mid": 400e-6, "fit_idn_hi": 440e-6,
              "fit_r": 10e3, "fit_c1": 24e-12, "fit_c2": 1.6e-12, "fit_mid_ratio": 0.8,
              "fit_lag_fast": 0.5, "fit_lag_short": 0.3, "fit_lag_tau_short": 20e-9, "fit_lag_tau_long": 100e-9}
    for band in range(16):
        mid = 5.3e9 - 50e6 * band
        params.update({f"fit_f_b{band}_lo": mid - 100e6, f"fit_f_b{band}_mid": mid,
                       f"fit_f_b{band}_hi": mid + 50e6})
    params.update(changes)
    return params


def test_planned_loop_margin_and_crossover():
    margin, crossover = margins(**PLANNED)
    assert margin == pytest.approx(PLANNED_MARGIN, abs=0.05)
    assert crossover == pytest.approx(PLANNED_CROSSOVER, rel=2e-3)


def test_crossover_satisfies_unity_gain():
    _, crossover = margins(**PLANNED)
    w = 2 * math.pi * crossover
    gain = loop_gain(**PLANNED)
    assert abs(gain(1j * w)) == pytest.approx(1.0, rel=1e-6)


def test_double_pump_current_is_caught():
    margin, crossover = margins(**{**PLANNED, "icp": 800e-6})
    assert crossover > 1.5 * PLANNED_CROSSOVER
    assert margin < PLANNED_MARGIN - 3


def test_half_gain_lowers_crossover():
    margin, crossover = margins(**{**PLANNED, "kvco": 75e6})
    assert crossover < 0.7 * PLANNED_CROSSOVER
    assert margin != pytest.approx(PLANNED_MARGIN, abs=1)


# The planned loop with a delay of half a reference period (3.2 ns) and the oscillator's lag. The delay
# leaves the gain alone, so the crossover stays at 17.48 Mrad/s and the margin loses w T = 0.05594 rad,
# 3.205 deg: 58.70 deg. With the lag LAG (0.5 at once, 0.3 through 20 ns, 0.2 through 100 ns) the
# oscillator's factor at w is F = 0.5 + 0.3 / (1 + j w 20n) + 0.2 / (1 + j w 100n). Iterating |L| |F| = 1
# gives w = 15.170 Mrad/s (2.4144 MHz), where F = 0.5 + (0.27472 - j0.08335) + (0.06058 - j0.09190)
# = 0.8353 - j0.1753, |F| = 0.8535 at -11.85 deg. The zero gives atan(w R C1) = 74.64 deg and the pole
# atan(w R Cs) = 12.82 deg, so the margin is 74.64 - 12.82 - 11.85 = 49.97 deg, and with the delay
# (2.78 deg at this w) 47.19 deg.
LAG = (0.5, 0.3, 20e-9, 100e-9)
DELAYED_MARGIN = 58.70
LAGGED_MARGIN = 49.97
LAGGED_DELAYED_MARGIN = 47.19
LAGGED_CROSSOVER = 2.4144e6


def plain_margin(icp, r, c1, c2, kvco, lag=None, delay=0.0, divider=32):
    """The same loop gain in plain complex arithmetic with an exact delay, crossover by bisection."""
    def gain(w):
        s = 1j * w
        series = c1 * c2 / (c1 + c2)
        value = icp * kvco * (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series)) / (divider * s)
        if lag is not None:
            fast, short, tau_short, tau_long = lag
            value *= fast + short / (1 + s * tau_short) + (1 - fast - short) / (1 + s * tau_long)
        return value * np.exp(-s * delay)

    low, high = 1e5, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return 180 + math.degrees(np.angle(gain(low))), low / (2 * math.pi)


def test_delay_costs_its_phase_at_the_same_crossover():
    margin, crossover = margins(**PLANNED, delay=DELAY)
    assert DELAY == pytest.approx(3.2e-9)
    assert margin == pytest.approx(DELAYED_MARGIN, abs=0.05)
    assert crossover == pytest.approx(PLANNED_CROSSOVER, rel=2e-3)


def test_lag_margin_and_crossover_by_hand():
    margin, crossover = margins(**PLANNED, lag=LAG)
    assert margin == pytest.approx(LAGGED_MARGIN, abs=0.05)
    assert crossover == pytest.approx(LAGGED_CROSSOVER, rel=2e-3)
    margin, crossover = margins(**PLANNED, lag=LAG, delay=DELAY)
    assert margin == pytest.approx(LAGGED_DELAYED_MARGIN, abs=0.05)
    assert crossover == pytest.approx(LAGGED_CROSSOVER, rel=2e-3)


@pytest.mark.parametrize("loop, lag", [
    (PLANNED, LAG),
    ({**PLANNED, "c2": 2.3e-12, "kvco": 120e6}, (0.21, 0.5, 22e-9, 156e-9)),
    ({**PLANNED, "kvco": 450e6}, (0.7, 0.1, 7e-9, 47e-9)),
    ({**PLANNED, "kvco": 45e6, "icp": 360e-6}, (0.2, 0.6, 40e-9, 300e-9)),
])
def test_margin_matches_plain_evaluation(loop, lag):
    expected = plain_margin(**loop, lag=lag, delay=DELAY)
    margin, crossover = margins(**loop, lag=lag, delay=DELAY)
    assert margin == pytest.approx(expected[0], abs=0.02)
    assert crossover == pytest.approx(expected[1], rel=1e-4)


def test_lag_all_at_once_is_no_lag():
    assert margins(**PLANNED, lag=(1.0, 0.0, 20e-9, 100e-9)) == pytest.approx(margins(**PLANNED))
    assert margins(**PLANNED, lag=(0.0, 1.0, 1e-15, 100e-9)) == pytest.approx(margins(**PLANNED), rel=1e-4)


def test_long_lag_costs_more_than_short():
    short_only, _ = margins(**PLANNED, lag=(0.5, 0.5, 20e-9, 100e-9))
    long_only, _ = margins(**PLANNED, lag=(0.5, 0.0, 20e-9, 100e-9))
    assert LAGGED_MARGIN < short_only
    assert long_only < LAGGED_MARGIN


@pytest.mark.parametrize("lag", [(1.2, 0.0, 20e-9, 100e-9), (-0.1, 0.5, 20e-9, 100e-9), (0.6, 0.5, 20e-9, 100e-9),
                                 (0.5, 0.3, 0.0, 100e-9), (0.5, 0.3, 20e-9, float("nan"))])
def test_garbled_lag_fails(lag):
    with pytest.raises(ValueError):
        margins(**PLANNED, lag=lag)


def test_negative_delay_fails():
    with pytest.raises(ValueError):
        margins(**PLANNED, delay=-1e-9)


def test_lag_shares_from_the_fit():
    assert lag_shares(table()) == pytest.approx(LAG)
    for name in ("fit_lag_fast", "fit_lag_short", "fit_lag_tau_short", "fit_lag_tau_long"):
        params = table()
        del params[name]
        with pytest.raises(ValueError, match=name):
            lag_shares(params)
    with pytest.raises(ValueError):
        lag_shares(table(fit_lag_fast=0.8, fit_lag_short=0.3))
    with pytest.raises(ValueError):
        lag_shares(table(fit_lag_tau_long=-1e-9))


# Step response. With C2 negligible the loop gain is K (1 + s tau) / s^2, K = Icp Kvco / (N C1), tau = R C1,
# so the error after a unit reference step is s / (s^2 + 2 zeta wn s + wn^2) with wn^2 = K and
# 2 zeta wn = K tau: e(t) = exp(-zeta wn t) (cos wd t - zeta / sqrt(1 - zeta^2) sin wd t). Its first
# minimum is at wd t = pi - 2 asin(zeta), where the bracket is exactly -1, so it swings below zero by
# exp(-zeta (pi - 2 asin zeta) / sqrt(1 - zeta^2)). With 5 kOhm and the planned pump, gain and C1,
# K = 7.8125e13 /s^2, wn = 8.839 Mrad/s, zeta = 0.5303, so wd t = 2.0236 and the swing is 0.2820.
SWING = 0.2820

def second_order_error(times, icp, r, c1, kvco, divider=32):
    k = icp * kvco / (divider * c1)
    wn = math.sqrt(k)
    zeta = k * r * c1 / (2 * wn)
    wd = wn * math.sqrt(1 - zeta ** 2)
    return np.exp(-zeta * wn * times) * (np.cos(wd * times) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * times))


def test_error_step_of_a_second_order_loop():
    loop = dict(icp=400e-6, r=5e3, c1=24e-12, c2=1e-17, kvco=150e6)
    times = 6.4e-9 * np.arange(400)
    expected = second_order_error(times, 400e-6, 5e3, 24e-12, 150e6)
    response = error_step(times, **loop)
    assert response == pytest.approx(expected, abs=2e-4)
    assert overshoot(response) == pytest.approx(SWING, abs=2e-3)
    assert overshoot(error_step(times, **{**loop, "icp": 800e-6})) < 0.8 * overshoot(response)


def test_error_step_starts_at_the_step_and_delay_adds_overshoot():
    times = 6.4e-9 * np.arange(300)
    plain = error_step(times, **PLANNED)
    delayed = error_step(times, **PLANNED, lag=LAG, delay=DELAY)
    assert plain[0] == pytest.approx(1.0)
    assert delayed[0] == pytest.approx(1.0)
    assert overshoot(delayed) > overshoot(plain) + 0.02


def test_overshoot_reads_the_swing_past_zero():
    times = np.linspace(0, 1e-6, 300)
    assert overshoot(second_order_error(times, 400e-6, 5e3, 24e-12, 150e6)) == pytest.approx(SWING, abs=2e-3)
    assert overshoot(np.exp(-times / 50e-9)) == 0.0
    with pytest.raises(ValueError, match="ends"):
        overshoot(np.cos(times * 2e7))
    with pytest.raises(ValueError):
        overshoot(np.array([1.0, float("nan")] * 10))
    with pytest.raises(ValueError):
        error_step(times[1:], **PLANNED)


def test_tuning_curve_parabolas_and_continuation():
    # Each band: -100 MHz at 0.35 V, +50 MHz at 1.35 V about its centre, so a mean slope of 150 MHz/V
    # and a centre slope of 0.8 x 150 = 120 MHz/V. Parabolas f = s d + a d^2 from the centre, with
    # a = (f_end - s e) / e^2: below a = (-100 + 60) / 0.25 = -160, above a = (50 - 60) / 0.25 = -40
    # (MHz/V^2). End slopes 120 + 160 = 280 and 120 - 40 = 80 MHz/V continue beyond the window.
    params = table()
    assert vco_point(params, 0, 0.85) == (pytest.approx(5.3e9), pytest.approx(120e6))
    assert vco_point(params, 0, 0.60) == (pytest.approx(5.3e9 - 40e6), pytest.approx(200e6))
    assert vco_point(params, 0, 1.10) == (pytest.approx(5.3e9 + 27.5e6), pytest.approx(100e6))
    assert vco_point(params, 0, 0.35) == (pytest.approx(5.2e9), pytest.approx(280e6))
    assert vco_point(params, 0, 1.35) == (pytest.approx(5.35e9), pytest.approx(80e6))
    assert vco_point(params, 2, 0.10) == (pytest.approx(5.2e9 - 170e6), pytest.approx(280e6))
    assert vco_point(params, 2, 1.60) == (pytest.approx(5.2e9 + 70e6), pytest.approx(80e6))


def test_tuning_curve_straight_when_the_centre_slope_is_the_mean():
    params = table(fit_mid_ratio=1.0)
    for band in range(16):
        params[f"fit_f_b{band}_lo"] = params[f"fit_f_b{band}_mid"] - 75e6
        params[f"fit_f_b{band}_hi"] = params[f"fit_f_b{band}_mid"] + 75e6
    for vctrl in (0.0, 0.35, 0.6, 0.85, 1.1, 1.35, 1.8):
        assert vco_point(params, 4, vctrl) == (pytest.approx(5.1e9 + 150e6 * (vctrl - 0.85)),
                                               pytest.approx(150e6))


def test_pump_current_over_and_beyond_the_window():
    params = table()
    assert pump_current(params, 0.85) == pytest.approx(400e-6)
    assert pump_current(params, 1.35) == pytest.approx(410e-6)
    assert pump_current(params, 1.10) == pytest.approx(405e-6)
    assert pump_current(params, 0.10) == pytest.approx(400e-6)
    assert pump_current(params, 1.70) == pytest.approx(410e-6)


def test_lock_point_uses_local_gain_current_lag_and_delay():
    point = lock_point(table(), 3, 0.60)
    assert point["kvco"] == pytest.approx(200e6)
    assert point["icp"] == pytest.approx(400e-6)
    expected = plain_margin(400e-6, 10e3, 24e-12, 1.6e-12, 200e6, lag=LAG, delay=3.2e-9)
    assert point["phase_margin_deg"] == pytest.approx(expected[0], abs=0.02)
    assert point["bandwidth_hz"] == pytest.approx(expected[1], rel=1e-4)
    without = plain_margin(400e-6, 10e3, 24e-12, 1.6e-12, 200e6, delay=3.2e-9)
    assert point["phase_margin_no_lag_deg"] == pytest.approx(without[0], abs=0.02)
    assert point["phase_margin_no_lag_deg"] > point["phase_margin_deg"] + 3


def test_worst_is_the_lowest_margin_in_either_order():
    low = {"phase_margin_deg": 48.0, "name": "low"}
    high = {"phase_margin_deg": 61.0, "name": "high"}
    assert worst([low, high])["name"] == "low"
    assert worst([high, low])["name"] == "low"


@pytest.mark.parametrize("changes", [{"icp": 0}, {"r": -10e3}, {"c1": float("nan")}, {"kvco": "fast"},
                                     {"c2": None}])
def test_garbled_loop_values_fail(changes):
    with pytest.raises(ValueError):
        margins(**{**PLANNED, **changes})


def test_missing_fit_value_fails():
    params = table()
    del params["fit_f_b5_hi"]
    with pytest.raises(ValueError, match="fit_f_b5_hi"):
        vco_point(params, 5, 1.0)
    params = table()
    del params["fit_mid_ratio"]
    with pytest.raises(ValueError, match="fit_mid_ratio"):
        vco_point(params, 5, 1.0)


@pytest.mark.parametrize("changes", [{"fit_win_mid": 1.5}, {"fit_r": "abc"}, {"fit_iup_mid": float("inf")},
                                     {"fit_c1": -1e-12}])
def test_garbled_fit_fails(changes):
    with pytest.raises(ValueError):
        lock_point(table(**changes), 3, 0.60)


def test_no_band_or_no_gain_fails():
    with pytest.raises(ValueError):
        vco_point(table(), 16, 0.8)
    with pytest.raises(ValueError):
        lock_point(table(fit_f_b3_lo=5.2e9), 3, 0.60)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([{"phase_margin_deg": float("nan")}])
