import os
import shutil

import numpy as np
import pytest

import pump

from pump import (clamp_figures, dc_currents, enable_time, final_value, mismatch_pct, release_figures,
                  settled_after, slope, start_time)

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8


def write_table(path, names, columns):
    rows = ["  ".join(names)] + ["  ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def smooth_edge(t, at, width=0.1e-9):
    return VDD * 0.5 * (1 + np.tanh(np.clip((t - at) / width, -20, 20)))


# up against down

def test_mismatch_known_answer():
    assert mismatch_pct([400e-6, 440e-6], [400e-6, 400e-6]) == pytest.approx([0.0, 10.0])
    assert mismatch_pct([800e-6], [400e-6]) == pytest.approx([100.0])


def test_mismatch_either_side_larger():
    assert mismatch_pct([440e-6], [400e-6]) == pytest.approx(mismatch_pct([400e-6], [440e-6]))
    assert mismatch_pct([400e-6], [-440e-6]) == pytest.approx([10.0])


@pytest.mark.parametrize("iup, idn", [([400e-6, 1e-6], [400e-6]), ([0.0], [400e-6]), ([np.nan], [400e-6]), ([], [])])
def test_mismatch_bad_input(iup, idn):
    with pytest.raises(ValueError):
        mismatch_pct(iup, idn)


# currents from the recorded sweep (first-cut cell, ss at 125 C)

def test_dc_currents_recorded_sweep():
    dc = dc_currents(CASES)
    assert dc["control"][0] == pytest.approx(0.35)
    assert dc["control"][-1] == pytest.approx(1.26)
    assert dc["iup"][-1] == pytest.approx(381.92e-6, rel=1e-3)
    assert dc["idn"][-1] == pytest.approx(407.31e-6, rel=1e-3)
    assert mismatch_pct(dc["iup"], dc["idn"]).max() == pytest.approx(6.65, abs=0.02)
    assert dc["idle"][0] == pytest.approx(0.1066, abs=1e-3)
    assert dc["idle"][-1] == pytest.approx(-0.0901, abs=1e-3)


def test_dc_currents_missing_state(tmp_path):
    for state in ("up", "down", "both"):
        shutil.copy(os.path.join(CASES, f"pump_dc_{state}.txt"), tmp_path)
    with pytest.raises(ValueError):
        dc_currents(tmp_path)


def test_dc_currents_swapped_sign(tmp_path):
    for state in ("up", "down", "both", "idle"):
        shutil.copy(os.path.join(CASES, f"pump_dc_{state}.txt"), tmp_path)
    shutil.copy(os.path.join(CASES, "pump_dc_up.txt"), tmp_path / "pump_dc_down.txt")
    with pytest.raises(ValueError):
        dc_currents(tmp_path)


def test_dc_currents_garbled(tmp_path):
    for state in ("up", "down", "both", "idle"):
        shutil.copy(os.path.join(CASES, f"pump_dc_{state}.txt"), tmp_path)
    text = (tmp_path / "pump_dc_idle.txt").read_text().splitlines()
    (tmp_path / "pump_dc_idle.txt").write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(ValueError):
        dc_currents(tmp_path)


# clamp

def test_clamp_recorded():
    level, resistance = clamp_figures(CASES)
    assert level == pytest.approx(0.8020, abs=1e-4)
    assert resistance == pytest.approx(2940, rel=0.01)


def test_slope_sign_and_size():
    assert slope([-1e-5, 0, 1e-5], [0.79, 0.80, 0.81]) == pytest.approx(1000)
    assert slope([-1e-5, 0, 1e-5], [0.81, 0.80, 0.79]) == pytest.approx(-1000)
    with pytest.raises(ValueError):
        slope([1e-5], [0.8])


def test_clamp_missing_point(tmp_path):
    write_table(tmp_path / "pump_clamp.txt", ["i-sweep", "v(vctrl)", "v(xcp.idle)"],
                [[-1e-5, 1e-5], [0.79, 0.81], [0.79, 0.81]])
    with pytest.raises(ValueError):
        clamp_figures(tmp_path)


# settling

def test_settled_after_exponential():
    t = np.linspace(0, 1e-6, 20001)
    tau = 50e-9
    x = np.where(t < 100e-9, 0, 1 - np.exp(-(t - 100e-9) / tau))
    assert settled_after(t, x, 100e-9, 1.0, 0.1) == pytest.approx(tau * np.log(10), rel=1e-3)
    assert settled_after(t, 2 - x, 100e-9, 1.0, 0.1) == pytest.approx(tau * np.log(10), rel=1e-3)


def test_settled_after_overshoot_counts_last_exit():
    t = np.linspace(0, 1e-6, 10001)
    x = np.where(t < 300e-9, 1.0, 0.0) + np.where((t > 600e-9) & (t < 700e-9), 0.5, 0.0)
    assert settled_after(t, x, 0, 0.0, 0.1) == pytest.approx(700e-9, abs=2e-10)


def test_settled_after_never():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        settled_after(t, t * 1e6, 0, 0.0, 0.1)


def test_final_value_flat_and_ramp():
    t = np.linspace(0, 400e-9, 4001)
    assert final_value(t, np.full_like(t, 400e-6), 50e-9) == pytest.approx(400e-6)
    with pytest.raises(ValueError):
        final_value(t, 400e-6 * t / t[-1], 50e-9)


# enable and start-up from synthetic runs

def enable_case(folder, up_delay, down_delay):
    t = np.linspace(0, 400e-9, 8001)
    en = smooth_edge(t, 20e-9)
    for state, delay, sign in (("up", up_delay, 1), ("down", down_delay, -1)):
        current = sign * 400e-6 * np.where(t > 20e-9, 1 - np.exp(-np.clip(t - 20e-9, 0, None) / (delay / np.log(10))), 0)
        write_table(folder / f"pump_enable_{state}.txt", ["time", "v(en)", "i(vmeter)"], [t, en, current])


def test_enable_time_worst_of_either(tmp_path):
    enable_case(tmp_path, 60e-9, 90e-9)
    times = enable_time(tmp_path, VDD)
    assert times["up"] == pytest.approx(60e-9, rel=0.01)
    assert times["down"] == pytest.approx(90e-9, rel=0.01)
    enable_case(tmp_path, 90e-9, 60e-9)
    times = enable_time(tmp_path, VDD)
    assert max(times.values()) == pytest.approx(90e-9, rel=0.01)
    assert times["down"] == pytest.approx(60e-9, rel=0.01)


def test_enable_time_missing_edge(tmp_path):
    enable_case(tmp_path, 60e-9, 90e-9)
    t = np.linspace(0, 400e-9, 801)
    write_table(tmp_path / "pump_enable_up.txt", ["time", "v(en)", "i(vmeter)"],
                [t, np.zeros_like(t), np.full_like(t, 4e-4)])
    with pytest.raises(ValueError):
        enable_time(tmp_path, VDD)


def test_start_time(tmp_path):
    t = np.linspace(0, 3e-6, 30001)
    vctrl = np.where(t > 50e-9, 0.8 * (1 - np.exp(-np.clip(t - 50e-9, 0, None) / 200e-9)), 0)
    write_table(tmp_path / "pump_start.txt", ["time", "v(en)", "v(vctrl)"], [t, smooth_edge(t, 50e-9), vctrl])
    assert start_time(tmp_path, VDD, 0.8) == pytest.approx(200e-9 * np.log(80), rel=0.01)
    with pytest.raises(ValueError):
        start_time(tmp_path, VDD, 0.9)


# clamp release

PERIOD = 6.4e-9
RELEASE_AT = 16.5e-9


def release_case(folder, bump=0.0, drift=0.0, rep=-4e-3, span=320e-9, release=True):
    """vctrl at 0.8 V with a bump that decays over 30 ns from the release, a steady drift (V/s) and
    a ripple after each reference edge that the quarter-period samples must not see."""
    t = np.arange(0, RELEASE_AT + span, 10e-12)
    phase = (t - 2e-9) % PERIOD
    ref = np.where(phase < PERIOD / 2, VDD, 0.0)
    after = np.clip(t - RELEASE_AT, 0, None)
    ripple = np.where((t > RELEASE_AT) & (phase < 1e-9), 20e-3, 0.0)
    vctrl = 0.8 + np.where(t > RELEASE_AT, bump * np.exp(-after / 30e-9) + drift * after, 0.0) + ripple
    clamp = VDD - smooth_edge(t, RELEASE_AT) if release else np.full_like(t, VDD)
    write_table(folder / "pump_release.txt", ["time", "v(ref)", "v(clamp)", "v(vctrl)", "v(xcp.rep)"],
                [t, ref, clamp, vctrl, vctrl + rep])


def test_release_known_bump_either_sign(tmp_path):
    for bump in (12e-3, -6e-3):
        release_case(tmp_path, bump=bump)
        figures = release_figures(tmp_path, VDD)
        # the first sample comes 3.1 ns after the release
        assert figures["excursion"] == pytest.approx(abs(bump) * np.exp(-3.1 / 30), rel=0.005)
        assert figures["rep"] == pytest.approx(-4e-3, abs=1e-5)


def test_release_steady_drift_is_not_an_excursion(tmp_path):
    release_case(tmp_path, drift=20e3)
    figures = release_figures(tmp_path, VDD)
    assert figures["drift"] == pytest.approx(20e3, rel=0.01)
    assert figures["excursion"] < 0.1e-3
    assert figures["raw"] == pytest.approx(20e3 * 295e-9, rel=0.03)
    release_case(tmp_path, bump=12e-3, drift=-20e3)
    assert release_figures(tmp_path, VDD)["excursion"] == pytest.approx(12e-3 * np.exp(-3.1 / 30), rel=0.01)


def test_release_bad_runs(tmp_path):
    release_case(tmp_path, release=False)
    with pytest.raises(ValueError):
        release_figures(tmp_path, VDD)
    release_case(tmp_path, span=200e-9)
    with pytest.raises(ValueError):
        release_figures(tmp_path, VDD)
    (tmp_path / "pump_release.txt").unlink()
    with pytest.raises(ValueError):
        release_figures(tmp_path, VDD)


# recovery after a vctrl step

def test_recovery_time_first_sample_and_last_exit():
    times = np.arange(10) * 6.4e-9
    values = np.array([0, 0, 0, -40e-3, -8e-3, -3e-3, -1e-3, -1e-3, -1e-3, -1e-3])
    assert pump.recovery_time(times, values, 17e-9, 5e-3) == (pytest.approx(times[5] - 17e-9), True)
    flat = np.full(10, 2e-3)
    assert pump.recovery_time(times, flat, 17e-9, 5e-3) == (pytest.approx(times[3] - 17e-9), True)


def test_recovery_time_still_moving_fails_the_row():
    times = np.arange(10) * 6.4e-9
    values = np.linspace(0, 90e-3, 10)
    seconds, settled = pump.recovery_time(times, values, 17e-9, 5e-3)
    assert not settled
    assert seconds == pytest.approx(times[-1] - 17e-9)


def test_lag_fit_known_answer():
    period, step_at, step, lag, share = 6.4e-9, 24.4e-9, 50e-3, 9e-9, 80e-15
    times = 2e-9 - 0.5e-9 + period * np.arange(1, 13)
    end = times - step_at
    begin = end - period
    charge = 1.5e-15 - share * step * lag / period * (np.exp(-np.maximum(begin, 0) / lag) - np.exp(-end / lag))
    fitted = pump.lag_fit({"times": times, "charge": charge, "step": step, "step_at": step_at})
    assert fitted["lag"] == pytest.approx(lag, rel=0.06)
    assert fitted["share"] == pytest.approx(share, rel=0.1)


def test_lag_fit_flat_and_bounded():
    times = 1.5e-9 + 6.4e-9 * np.arange(1, 13)
    flat = pump.lag_fit({"times": times, "charge": np.full(12, 2e-15), "step": 50e-3, "step_at": 24.4e-9})
    assert flat["share"] == 0
    wild = np.where(times > 30e-9, 1e-9, 0.0)
    wild[-1] = 0
    bounded = pump.lag_fit({"times": times, "charge": wild, "step": 50e-3, "step_at": 24.4e-9})
    assert abs(bounded["share"]) <= pump.SHARE_LIMIT
