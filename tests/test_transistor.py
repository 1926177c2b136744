import numpy as np
import pytest

from transistor import LOCK_CYCLES, RUN_MARGIN, lock_point, model_cycles

VDD = 1.8


def table(step=60e6, centre_band=6, centre=5.0e9, kvco=150e6):
    """Fitted table with band `centre_band` crossing `centre` at the window centre."""
    params = {"fit_win_lo": 0.35, "fit_win_mid": 0.85, "fit_win_hi": 1.35}
    for band in range(16):
        mid = centre + (centre_band - band) * step
        params[f"fit_f_b{band}_lo"] = mid - kvco * 0.5
        params[f"fit_f_b{band}_mid"] = mid
        params[f"fit_f_b{band}_hi"] = mid + kvco * 0.5
    return params


def test_lock_point_at_the_centre():
    band, vctrl, slope = lock_point(table(), VDD)
    assert (band, vctrl, slope) == (6, pytest.approx(0.85), pytest.approx(150e6))


@pytest.mark.parametrize("offset, band, vctrl", [(30e6, 6, 0.65), (-20e6, 6, 0.9833), (40e6, 7, 0.9833)])
def test_lock_point_nearest_the_centre(offset, band, vctrl):
    found = lock_point(table(centre=5.0e9 + offset), VDD)
    assert found[0] == band
    assert found[1] == pytest.approx(vctrl, abs=1e-3)


def test_lock_point_uses_the_segment_it_lands_in():
    params = table()
    params["fit_f_b6_hi"] = 5.0e9 + 50e6
    params["fit_f_b6_lo"] = 5.0e9 - 100e6
    params["fit_f_b6_mid"] = 5.0e9 - 10e6
    band, vctrl, slope = lock_point(params, VDD)
    assert band == 6
    assert slope == pytest.approx(120e6)
    assert vctrl == pytest.approx(0.85 + 10e6 / 120e6)


def test_lock_point_falling_curve():
    params = table(step=-60e6, kvco=-150e6)
    band, vctrl, slope = lock_point(params, VDD)
    assert (band, slope) == (6, pytest.approx(-150e6))


def test_lock_point_out_of_reach():
    with pytest.raises(ValueError, match="no band of the fitted table reaches"):
        lock_point(table(centre=6.0e9, step=10e6), VDD)
    with pytest.raises(KeyError):
        lock_point({"fit_win_lo": 0.35, "fit_win_mid": 0.85, "fit_win_hi": 1.35}, VDD)


def model_result(settle_cycles, cycles=160, final=-3e-12):
    edges = 6.4e-9 * (np.arange(cycles) + 0.75)
    errors = np.full(cycles, final)
    errors[:settle_cycles] = final + 40e-12 * (-1.0) ** np.arange(settle_cycles)
    return {"ref_edges": edges, "phase_error": errors}


@pytest.mark.parametrize("settle, expected", [(10, LOCK_CYCLES), (45, 65), (80, 100)])
def test_model_cycles_cover_settling_and_the_lock_window(settle, expected):
    assert model_cycles(model_result(settle), None) == expected + RUN_MARGIN


def test_model_cycles_fail_when_the_model_has_not_settled():
    with pytest.raises(ValueError, match="has not settled"):
        model_cycles(model_result(150), None)
    broken = model_result(10)
    broken["phase_error"] = broken["phase_error"][:-1]
    with pytest.raises(ValueError, match="differ in length"):
        model_cycles(broken, None)
