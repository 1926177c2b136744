import math

import pytest

from loopgain import lock_point, loop_gain, margins, pump_current, vco_point, worst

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
              "fit_r": 10e3, "fit_c1": 24e-12, "fit_c2": 1.6e-12, "fit_mid_ratio": 0.8}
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


def test_lock_point_uses_local_gain_and_current():
    point = lock_point(table(), 3, 0.60)
    assert point["kvco"] == pytest.approx(200e6)
    assert point["icp"] == pytest.approx(400e-6)
    expected = margins(400e-6, 10e3, 24e-12, 1.6e-12, 200e6)
    assert point["phase_margin_deg"] == pytest.approx(expected[0])
    assert point["bandwidth_hz"] == pytest.approx(expected[1])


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
