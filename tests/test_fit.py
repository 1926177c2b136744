import os
import re
import sys
import types

import numpy as np
import pytest

import fit

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
CONTROLS = (0.35, 0.85, 1.35)

NAMES = (["fit_vdd", "fit_win_lo", "fit_win_mid", "fit_win_hi"]
         + [f"fit_f_b{band}_{end}" for band in range(16) for end in ("lo", "mid", "hi")]
         + ["fit_vco_startup"]
         + [f"fit_{key}_{end}" for key in ("iup", "idn", "idle") for end in ("lo", "mid", "hi")]
         + ["fit_vclamp", "fit_rclamp", "fit_cp_enable", "fit_cp_lag", "fit_cp_share", "fit_r", "fit_c1", "fit_c2", "fit_pfd_reset",
            "fit_lock_sample", "fit_vc_low", "fit_vc_high", "fit_iq_mid", "fit_trim_slope", "fit_det_gain",
            "fit_det_offset", "fit_cmp_offset", "fit_lag_fast", "fit_lag_short",
            "fit_lag_tau_short", "fit_lag_tau_long", "fit_mid_ratio"])


# loop filter

def sweep():
    return np.logspace(4, 9, 101)


@pytest.mark.parametrize("r, c1, c2", [(10e3, 24e-12, 1.6e-12), (8.6e3, 21.2e-12, 1.42e-12),
                                       (20e3, 1.6e-12, 24e-12)])
def test_filter_fit_known_values(r, c1, c2):
    frequency = sweep()
    fitted = fit.filter_fit(frequency, fit.filter_impedance(frequency, r, c1, c2))
    assert fitted[:3] == pytest.approx((r, c1, c2), rel=1e-6)
    assert fitted[3] < 1e-6


def test_filter_fit_tells_c1_from_c2():
    frequency = sweep()
    r, c1, c2, _ = fit.filter_fit(frequency, fit.filter_impedance(frequency, 10e3, 24e-12, 1.6e-12))
    assert c1 > 10 * c2
    r, c1, c2, _ = fit.filter_fit(frequency, fit.filter_impedance(frequency, 10e3, 12e-12, 1.6e-12))
    assert c1 == pytest.approx(12e-12, rel=1e-6)


def test_filter_fit_with_ripple():
    frequency = sweep()
    z = fit.filter_impedance(frequency, 10e3, 24e-12, 1.6e-12) * (1 + 0.002 * np.sin(np.arange(101)))
    r, c1, c2, worst = fit.filter_fit(frequency, z)
    assert (r, c1, c2) == pytest.approx((10e3, 24e-12, 1.6e-12), rel=0.01)
    assert worst < 0.01


def test_filter_fit_bad_input_fails():
    frequency = sweep()
    z = fit.filter_impedance(frequency, 10e3, 24e-12, 1.6e-12)
    with pytest.raises(ValueError):
        fit.filter_fit(frequency[:5], z[:5])
    with pytest.raises(ValueError):
        fit.filter_fit(frequency, z[:-1])
    bad = z.copy()
    bad[40] = np.nan
    with pytest.raises(ValueError, match="nan"):
        fit.filter_fit(frequency, bad)
    with pytest.raises(ValueError):
        fit.filter_fit(frequency[::-1], z[::-1])
    with pytest.raises(ValueError, match="capacitive"):
        fit.filter_fit(frequency, np.conj(z))
    with pytest.raises(ValueError, match="misses"):
        fit.filter_fit(frequency, z * (1 + 0.2 * np.sin(3 * np.log(frequency))))


# thresholds

def test_threshold_rising_and_falling():
    sweep = np.linspace(0, 1.9, 96)
    low_flag = np.where(sweep < 0.347, 1.8, 0.0)
    assert fit.threshold(sweep, low_flag, 0.9) == pytest.approx(0.347, abs=0.02)
    ramp = np.clip((sweep - 1.35) * 100 + 0.9, 0, 1.8)
    assert fit.threshold(sweep, ramp, 0.9) == pytest.approx(1.35, abs=1e-9)
    assert fit.threshold(sweep, 1.8 - ramp, 0.9) == pytest.approx(1.35, abs=1e-9)


def test_threshold_none_or_two_fails():
    sweep = np.linspace(0, 1.9, 96)
    with pytest.raises(ValueError, match="0 crossings"):
        fit.threshold(sweep, np.zeros_like(sweep), 0.9)
    with pytest.raises(ValueError, match="2 crossings"):
        fit.threshold(sweep, np.where(np.abs(sweep - 1) < 0.3, 1.8, 0), 0.9)
    with pytest.raises(ValueError):
        fit.threshold(sweep, np.full(3, 1.0), 0.9)


# I/Q figures from synthetic waveforms

def iq_waves(mid, slope, gain, offset):
    period = 400e-12
    t = np.arange(0.0, fit.iq_windows()[-1][2] + 10e-12, 1e-12)
    lag = np.zeros_like(t)
    for code, start, stop in fit.iq_windows():
        lag[(t > start - fit.TRIM_SETTLE) & (t <= stop)] = mid + slope * (code - fit.TRIM_MID)
    i = 0.38 * np.tanh(3 * np.sin(2 * np.pi * t / period))
    q = 0.38 * np.tanh(3 * np.sin(2 * np.pi * t / period - np.radians(90 + lag)))
    xor = offset + gain * lag + 0.2 * np.sin(4 * np.pi * t / period)
    return {"time": t, "v(oi_p)": i / 2, "v(oi_n)": -i / 2, "v(oq_p)": q / 2 + 1.2, "v(oq_n)": -q / 2 + 1.2,
            "v(xdet.out_p)": xor + 1.0, "v(xdet.out_n)": np.ones_like(t)}


def test_iq_figures_known_values():
    figures = fit.iq_figures(iq_waves(0.3, -0.44, 2.9e-3, 1.1e-4), fit.iq_windows())[0]
    assert figures["fit_iq_mid"] == pytest.approx(0.3, abs=0.01)
    assert figures["fit_trim_slope"] == pytest.approx(-0.44, abs=0.002)
    assert figures["fit_det_gain"] == pytest.approx(2.9e-3, rel=0.01)
    assert figures["fit_det_offset"] == pytest.approx(1.1e-4, abs=2e-6)


def test_iq_figures_signs():
    figures = fit.iq_figures(iq_waves(-0.5, 0.41, -3.1e-3, -2e-4), fit.iq_windows())[0]
    assert figures["fit_iq_mid"] == pytest.approx(-0.5, abs=0.01)
    assert figures["fit_trim_slope"] == pytest.approx(0.41, abs=0.002)
    assert figures["fit_det_gain"] == pytest.approx(-3.1e-3, rel=0.01)
    assert figures["fit_det_offset"] == pytest.approx(-2e-4, abs=2e-6)


def test_iq_figures_flat_trim_or_missing_signal_fails():
    with pytest.raises(ValueError, match="spread"):
        fit.iq_figures(iq_waves(0.3, 0.0, 2.9e-3, 0.0), fit.iq_windows())
    waves = iq_waves(0.3, -0.44, 2.9e-3, 0.0)
    waves["v(oq_p)"] = waves["v(oq_n)"] = np.full_like(waves["time"], 1.2)
    with pytest.raises(ValueError, match="fundamental"):
        fit.iq_figures(waves, fit.iq_windows())
    del waves["v(xdet.out_p)"]
    with pytest.raises(ValueError, match="column"):
        fit.iq_figures(waves, fit.iq_windows())


def test_iq_windows_follow_the_deck_timing():
    windows = fit.iq_windows()
    assert [code for code, _, _ in windows] == list(fit.TRIM_CODES)
    ends = [stop for _, _, stop in windows]
    assert ends == pytest.approx([fit.TRIM_FIRST + k * fit.TRIM_DWELL for k in range(3)])
    for code, start, stop in windows:
        assert stop - start == pytest.approx(fit.TRIM_DWELL - fit.TRIM_SETTLE)


# comparator

def comparator_waves(flip, sense=1, hold_low=False):
    period = fit.CMP_PERIOD
    t = np.arange(0.0, (fit.CMP_AZ_CYCLES + fit.CMP_DECISIONS + 1) * period, 20e-12)
    clock = np.where(np.mod(t - period / 2, period) < period / 2, VDD, 0.0)
    start = fit.CMP_AZ_CYCLES * period + period / 4
    ramp = np.interp(t, [start, start + fit.CMP_DECISIONS * period], [-fit.CMP_SPAN / 2, fit.CMP_SPAN / 2])
    edges = period / 2 + period * np.arange(len(t) * 20e-12 // period + 1)
    held = np.interp(edges, t, ramp)
    decided = np.where(sense * (held - flip) > 0, VDD, 0.0)
    if hold_low:
        decided[:] = 0.0
    out = decided[np.clip(np.searchsorted(edges, t) - 1, 0, None)]
    return {"time": t, "v(clk)": clock, "v(out)": out, "v(in_p)": 1.59 + ramp / 2, "v(in_n)": 1.59 - ramp / 2}


@pytest.mark.parametrize("flip", [0.0, 1.2e-4, -3.3e-4])
def test_comparator_flip_known_offset(flip):
    found = fit.comparator_flip(comparator_waves(flip), VDD, fit.CMP_AZ_CYCLES * fit.CMP_PERIOD)
    assert found == pytest.approx(flip, abs=fit.CMP_SPAN / fit.CMP_DECISIONS / 2 + 1e-6)


def test_comparator_flip_wrong_sense_or_no_turn_fails():
    start = fit.CMP_AZ_CYCLES * fit.CMP_PERIOD
    with pytest.raises(ValueError, match="turn once"):
        fit.comparator_flip(comparator_waves(0.0, sense=-1), VDD, start)
    with pytest.raises(ValueError, match="turn once"):
        fit.comparator_flip(comparator_waves(0.0, hold_low=True), VDD, start)
    with pytest.raises(ValueError, match="near"):
        fit.comparator_flip(comparator_waves(0.97e-3), VDD, start)
    waves = comparator_waves(0.0)
    waves["v(clk)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="decisions"):
        fit.comparator_flip(waves, VDD, start)


# tap swing from the VCO table's runs

def test_tap_swing_of_the_band_nearest_5ghz(tmp_path):
    table = np.array([[5.2e9, 5.3e9, 5.4e9], [4.9e9, 4.97e9, 5.05e9], [4.8e9, 4.85e9, 4.9e9]])
    write_tank(fit.record_path(tmp_path, 1), 0.66)
    write_tank(fit.record_path(tmp_path, 2), 0.3)
    band, swing = fit.tap_swing(tmp_path, table)
    assert band == 1
    assert swing == pytest.approx(0.66, rel=2e-3)


def test_tap_swing_missing_or_flat_fails(tmp_path):
    table = np.array([[5.2e9, 5.3e9, 5.4e9], [4.9e9, 4.97e9, 5.05e9]])
    with pytest.raises(ValueError, match="band 1"):
        fit.tap_swing(tmp_path, table)
    write_tank(fit.record_path(tmp_path, 1), 0.02)
    with pytest.raises(ValueError, match="swing of band 1 is 0.020"):
        fit.tap_swing(tmp_path, table)


# tank DC for the filter's run

def test_tank_dc_is_the_end_of_the_nearest_band(tmp_path):
    # the centre tap sits at 0.97 V and steps to 0.98 V over the last 2 ns, which alone count
    table = np.array([[5.2e9, 5.3e9, 5.4e9], [4.9e9, 4.97e9, 5.05e9], [4.8e9, 4.85e9, 4.9e9]])
    write_tank(fit.record_path(tmp_path, 1), 0.66, ctap=0.97)
    write_tank(fit.record_path(tmp_path, 2), 0.66, ctap=1.2)
    assert fit.tank_dc(tmp_path, table) == pytest.approx(0.98, abs=1e-4)


def test_tank_dc_missing_fails(tmp_path):
    table = np.array([[5.2e9, 5.3e9, 5.4e9], [4.9e9, 4.97e9, 5.05e9]])
    with pytest.raises(ValueError, match="tank DC of band 1"):
        fit.tank_dc(tmp_path, table)


# tuning lag

def lag_runs(gain=130e6, fast=0.45, short_share=0.25, short=15e-9, long=70e-9, step=0.05, shift=0.0):
    """Still and stepped tank records of a VCO whose gain acts partly through two lags, vctrl stepped
    behind 10 kOhm and 1.6 pF at fit.LAG_AT, with 5 GHz ripple on vctrl."""
    t = np.arange(fit.LAG_SAVE, fit.LAG_STOP, 4e-12)
    after = np.clip(t - fit.LAG_AT - shift, 0, None)
    control = step * (1 - np.exp(-after / 16e-9))
    lagged = short_share * fit.lowpass(control, t[1] - t[0], short) \
        + (1 - fast - short_share) * fit.lowpass(control, t[1] - t[0], long)
    frequency = 5.0e9 + gain * (fast * control + lagged)
    records = []
    for scale in (0.0, 1.0):
        cycles = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t)))) * scale \
            + 5.0e9 * (t - t[0]) * (1 - scale)
        tap = 0.3 * np.sin(2 * np.pi * cycles)
        ripple = 3e-3 * np.sin(2 * np.pi * cycles + 0.7)
        records.append({"time": t, "v(tap_p)": 1.0 + tap, "v(tap_n)": 1.0 - tap,
                        "v(vctrl)": 0.85 + scale * control + ripple})
    return records


@pytest.mark.parametrize("gain, fast, short_share, short, long", [(130e6, 0.45, 0.25, 15e-9, 70e-9),
                                                                  (90e6, 0.7, 0.2, 5e-9, 40e-9),
                                                                  (150e6, 0.3, 0.5, 20e-9, 60e-9)])
def test_lag_known_values(gain, fast, short_share, short, long):
    still, stepped = lag_runs(gain, fast, short_share, short, long)
    figures = fit.lag_figures(still, stepped, fit.LAG_AT)
    assert figures["gain"] == pytest.approx(gain, rel=0.03)
    assert figures["fast"] == pytest.approx(fast, abs=0.03)
    assert figures["short_share"] == pytest.approx(short_share, abs=0.05)
    assert figures["short"] == pytest.approx(short, rel=0.2)
    assert figures["long"] == pytest.approx(long, rel=0.2)


def test_lag_without_a_step_or_with_runs_apart_fails():
    still, _ = lag_runs()
    with pytest.raises(ValueError, match="no step"):
        fit.lag_figures(still, still, fit.LAG_AT)
    still, stepped = lag_runs(shift=-8e-9)
    with pytest.raises(ValueError, match="differ before the step"):
        fit.lag_figures(still, stepped, fit.LAG_AT)
    del stepped["v(vctrl)"]
    with pytest.raises(ValueError, match="unreadable"):
        fit.lag_figures(still, stepped, fit.LAG_AT)


# ngspice log check

def test_failed_run_patterns():
    with open(os.path.join(CASES, "fit_failed.log")) as handle:
        failed = handle.read()
    with open(os.path.join(CASES, "fit_passed.log")) as handle:
        passed = handle.read()
    assert fit.FAILED_RUN.search(failed)
    assert not fit.FAILED_RUN.search(passed)
    for line in ("ERROR: AC startfreq <= 0", "doAnalyses: TRAN:  Timestep too small",
                 "Error: no such vector zre", "tran simulation(s) aborted"):
        assert fit.FAILED_RUN.search(line), line


# the whole fit, with the other benches' functions standing in

def write_tank(path, swing, frequency=5.0e9, stop=12e-9, ctap=1.0):
    t = np.arange(0.0, stop, 4e-12)
    tap = 0.5 * swing * np.sin(2 * np.pi * frequency * t)
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = ["time v(tap_p) v(tap_n) v(xvco.ctap)"]
    rows += [f"{a:.9e} {ctap + b:.9e} {ctap - b:.9e} {ctap + 0.01 * (a > stop - 2e-9):.9e}"
             for a, b in zip(t, tap)]
    path.write_text("\n".join(rows) + "\n")


def tank_truth(band, control):
    """A tank of 5.45 GHz in band 0 at the window centre, 75 MHz either way at the ends, and a bank
    that brings band 15 to 4.55 GHz."""
    reach = np.interp(control, CONTROLS, [(2 * np.pi * f) ** -2 for f in (5.375e9, 5.45e9, 5.525e9)])
    unit = ((2 * np.pi * 4.55e9) ** -2 - (2 * np.pi * 5.45e9) ** -2) / 15
    return 1 / (2 * np.pi * np.sqrt(reach + unit * band))


def stand_ins(monkeypatch, table=None, controls=CONTROLS, startup=12e-9):
    vco = types.ModuleType("vco")
    vco.calls = []

    def vco_table(folder, vdd, points, bands=range(16), name="vco_table", presets=None):
        vco.calls.append((name, presets))
        (folder / name).mkdir(parents=True, exist_ok=True)
        (folder / name / "presets.txt").write_text(repr(presets))
        bands = list(bands)
        for band in bands:
            for index in range(len(points)):
                write_tank(folder / name / f"b{band:02d}_c{index}.txt", 0.5 + 0.01 * band, ctap=0.9 + 0.01 * band)
        if table is not None:
            return table(bands, points) if callable(table) else table
        return np.add.outer(5.5e9 - 60e6 * np.array(bands), 150e6 * (np.array(points) - 0.85))

    vco.vco_table = vco_table

    def enable_presets(folder, vdd):
        vco.calls.append(("start", folder.name))
        return {"v(xvco.ctap)": 1.0}, {"ctap_error_mv": 0.5}

    vco.enable_presets = enable_presets

    def vco_start_figures(folder, vdd, points):
        vco.calls.append(("start", "vco_start"))
        return {"v(xvco.ctap)": 1.0}, fit.finite("vco_startup", startup, positive=True)

    monkeypatch.setattr(fit, "vco_start_figures", vco_start_figures)
    pump = types.ModuleType("pump")
    pump.pump_figures = lambda folder, vdd: {"controls": list(controls), "iup": [410e-6, 400e-6, 380e-6],
                                             "idn": [395e-6, 400e-6, 405e-6], "idle": [-3e-3, 1e-3, 8e-3],
                                             "vclamp": 0.87, "rclamp": 2.1e3, "enable_s": 110e-9,
                                             "lag_s": 8e-9, "share_f": -60e-15}
    lockdet = types.ModuleType("lockdet")
    lockdet.fit_timing = lambda folder, vdd: {"reset_s": 160e-12, "sample_s": 0.5e-9}
    for module in (vco, pump, lockdet):
        monkeypatch.setitem(sys.modules, module.__name__, module)
    monkeypatch.setattr(fit, "measure_filter", lambda folder, vdd, tank: {"fit_r": 1e4, "fit_c1": 24e-12, "fit_c2": 1.6e-12})
    monkeypatch.setattr(fit, "measure_monitor", lambda folder, vdd: {"fit_vc_low": 0.347, "fit_vc_high": 1.351})
    monkeypatch.setattr(fit, "measure_iq", lambda folder, vdd, swing: ({"fit_iq_mid": 0.01, "fit_trim_slope": -0.43,
                                                                        "fit_det_gain": 2.9e-3,
                                                                        "fit_det_offset": 4e-5}, 1.59))
    monkeypatch.setattr(fit, "measure_comparator", lambda folder, vdd, level: {"fit_cmp_offset": -1e-5})
    monkeypatch.setattr(fit, "measure_lag", lambda folder, vdd, table, controls: {"fit_lag_fast": 0.45,
                                                                                 "fit_lag_short": 0.25,
                                                                                 "fit_lag_tau_short": 15e-9,
                                                                                 "fit_lag_tau_long": 70e-9,
                                                                                 "fit_mid_ratio": 0.86})


def tank_table(bands, points):
    return np.array([[tank_truth(band, point) for point in points] for band in bands])


def test_fit_writes_every_parameter(monkeypatch, tmp_path, capsys):
    stand_ins(monkeypatch, table=tank_table)
    params = fit.fit(tmp_path, VDD)
    assert sorted(params) == sorted(NAMES)

    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    written = dict(re.findall(r"^\.param (\w+)=(\S+)$", (tmp_path / "fit.spice").read_text(), re.MULTILINE))
    assert set(written) == set(NAMES)
    for name in NAMES:
        assert float(written[name]) == pytest.approx(params[name], rel=1e-8)
        assert float(printed[name]) == pytest.approx(params[name], rel=1e-5)
    assert "fit_cpu_s" in printed
    # band 6 at 5.030 GHz is the nearest to 5.0 at the window centre
    assert float(printed["fit_iq_band"]) == 6
    assert float(printed["fit_iq_swing_v"]) == pytest.approx(0.56, rel=3e-3)
    assert params["fit_win_mid"] == pytest.approx(0.85)
    # the tank model brings back the ends of the bands that ran at the centre only
    for band in range(16):
        for end, control in zip(("lo", "mid", "hi"), CONTROLS):
            assert params[f"fit_f_b{band}_{end}"] == pytest.approx(tank_truth(band, control), rel=1e-9)
    assert float(printed["fit_tank_residual_mhz"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["fit_tank_b15_lo_mhz"]) == pytest.approx(tank_truth(15, CONTROLS[0]) * 1e-6, abs=1e-3)
    # the start-up's presets reach both of the table's runs
    assert sorted(path.name for path in (tmp_path / fit.TANK_ENDS).iterdir()) == \
        ["b00_c0.txt", "b00_c1.txt", "b15_c0.txt", "b15_c1.txt", "presets.txt"]
    for name in (fit.TABLE_RECORD[0], fit.TANK_ENDS):
        assert (tmp_path / name / "presets.txt").read_text() == "{'v(xvco.ctap)': 1.0}"
    assert params["fit_iup_hi"] == pytest.approx(380e-6)
    assert params["fit_idn_lo"] == pytest.approx(395e-6)
    assert params["fit_idle_hi"] == pytest.approx(8e-3)


def test_fit_refuses_a_short_table(monkeypatch, tmp_path):
    stand_ins(monkeypatch, table=np.full((15, 3), 5e9))
    with pytest.raises(ValueError, match="shape"):
        fit.fit(tmp_path, VDD)
    assert not (tmp_path / "fit.spice").exists()


def test_fit_refuses_nan_and_wrong_window(monkeypatch, tmp_path):
    def table(bands, points):
        values = tank_table(bands, points)
        values[3 if len(bands) > 3 else 0, 0] = np.nan
        return values

    stand_ins(monkeypatch, table=table)
    with pytest.raises(ValueError, match="band 3"):
        fit.fit(tmp_path, VDD)
    stand_ins(monkeypatch, controls=(0.35, 0.875, 1.35))
    with pytest.raises(ValueError, match="window"):
        fit.fit(tmp_path, VDD)
    stand_ins(monkeypatch, startup=0.0)
    with pytest.raises(ValueError, match="vco_startup"):
        fit.fit(tmp_path, VDD)


def test_fit_names_a_failed_outside_measurement(monkeypatch, tmp_path):
    stand_ins(monkeypatch)

    def vco_table(folder, vdd, points, bands=range(16), name="vco_table", presets=None):
        raise ValueError("band 3 does not oscillate")

    monkeypatch.setattr(sys.modules["vco"], "vco_table", vco_table)
    with pytest.raises(ValueError, match=r"vco_table in .*: band 3 does not oscillate"):
        fit.fit(tmp_path, VDD)
    assert not (tmp_path / "fit.spice").exists()


# tank model of the VCO table

def tank_points(truth=tank_truth, ends=(0, 15)):
    points = [(band, 1, truth(band, CONTROLS[1])) for band in range(16)]
    return points + [(band, position, truth(band, CONTROLS[position])) for band in ends for position in (0, 2)]


def test_tank_fit_gives_every_band_at_every_control():
    table, worst = fit.tank_fit(tank_points())
    expected = np.array([[tank_truth(band, control) for control in CONTROLS] for band in range(16)])
    assert table == pytest.approx(expected, rel=1e-9)
    assert worst < 1.0
    # the order of the points does not matter
    table, _ = fit.tank_fit(tank_points()[::-1])
    assert table == pytest.approx(expected, rel=1e-9)


def test_tank_fit_unequal_bits_and_a_missed_point():
    # bit 2 weighs 3.5 units where a binary bank would give 4: band 5 (bits 0 and 2) at the low end,
    # never measured, must follow
    unit = ((2 * np.pi * 4.6e9) ** -2 - (2 * np.pi * 5.4e9) ** -2) / 14.5

    def truth(band, control):
        reach = np.interp(control, CONTROLS, [(2 * np.pi * f) ** -2 for f in (5.32e9, 5.4e9, 5.47e9)])
        weights = np.array([1, 2, 3.5, 8])
        return 1 / (2 * np.pi * np.sqrt(reach + unit * (fit.band_bits(band) @ weights)))

    table, worst = fit.tank_fit(tank_points(truth))
    assert table[5, 0] == pytest.approx(truth(5, CONTROLS[0]), rel=1e-9)
    assert table[10, 2] == pytest.approx(truth(10, CONTROLS[2]), rel=1e-9)
    # one point 2 MHz off shows in the largest miss, smaller than 2 MHz since the fit shares it out
    points = tank_points(truth)
    points[5] = (5, 1, points[5][2] + 2e6)
    _, worst = fit.tank_fit(points)
    assert 0.5e6 < worst < 2e6


def test_tank_fit_without_the_ends_or_with_bad_points_fails():
    with pytest.raises(ValueError, match="do not fix"):
        fit.tank_fit(tank_points(ends=()))
    # bit 0 never set in any point
    with pytest.raises(ValueError, match="do not fix"):
        fit.tank_fit([point for point in tank_points(ends=(0, 14)) if point[0] % 2 == 0])
    points = tank_points()
    points[3] = (3, 1, float("nan"))
    with pytest.raises(ValueError, match="band 3"):
        fit.tank_fit(points)
    with pytest.raises(ValueError, match="band 16"):
        fit.tank_fit(tank_points() + [(16, 1, 5e9)])
    with pytest.raises(ValueError, match="position 3"):
        fit.tank_fit(tank_points() + [(2, 3, 5e9)])


def test_table_far_from_a_tank_fails(monkeypatch, tmp_path):
    # straight lines 60 MHz a band apart and 250 MHz/V, which no tank of this form follows within 5 MHz
    def table(bands, points):
        return np.array([[5.5e9 - 60e6 * band + 250e6 * (point - 0.85) * (1 + band / 4) for point in points]
                         for band in bands])

    stand_ins(monkeypatch, table=table)
    with pytest.raises(ValueError, match="tank model misses"):
        fit.fit(tmp_path, VDD)
    assert not (tmp_path / "fit.spice").exists()


# lock-band fit for the settle and loop benches

def test_lock_fit_measures_the_centres_and_the_lock_band(monkeypatch, tmp_path, capsys):
    stand_ins(monkeypatch)
    vco = sys.modules["vco"]

    def lag_run(folder, vdd, band, controls, record):
        assert (band, record) == (8, fit.CENTRES_RECORD)
        return {"gain": 0.86 * 150e6, "fast": 0.45, "short_share": 0.25, "short": 15e-9, "long": 70e-9}

    monkeypatch.setattr(fit, "lag_run", lag_run)
    params = fit.fit(tmp_path, VDD, scope="lock")

    # The stand-in table writes a record for each band and control that it is asked for. At 5.5 GHz
    # less 60 MHz a band, band 8 sits at 5.02 GHz, the nearest to 5.0, and its centre tap ends at 0.99 V.
    # Bands 3 to 7 come first, then 8 to 10 for band 7's missing neighbour, then band 8's are in.
    assert sorted(path.name for path in (tmp_path / "vco_centres").iterdir()) == \
        [f"b{band:02d}_c0.txt" for band in range(3, 11)] + ["presets.txt"]
    assert sorted(path.name for path in (tmp_path / "vco_lock").iterdir()) == ["b08_c0.txt", "b08_c1.txt", "presets.txt"]
    assert not (tmp_path / "vco_table").exists()
    assert params["fit_lock_band"] == 8
    assert float(re.search(r"^fit_tank_dc = (\S+)$", capsys.readouterr().out, re.MULTILINE)[1]) == pytest.approx(0.99)
    assert params["fit_f_b8_lo"] == pytest.approx(5.02e9 - 75e6)
    assert params["fit_f_lock_hi"] == pytest.approx(5.02e9 + 75e6)
    assert params["fit_f_lock_mid"] == params["fit_f_b8_mid"]
    assert params["fit_mid_ratio"] == pytest.approx(0.86)
    assert sorted(name for name in params if re.fullmatch(r"fit_f_b\d+_mid", name)) == \
        sorted(f"fit_f_b{band}_mid" for band in range(3, 11))
    assert not any(f"fit_f_b{band}_{end}" in params for band in range(16) if band != 8 for end in ("lo", "hi"))
    for absent in ("fit_vco_startup", "fit_iq_mid", "fit_cmp_offset", "fit_vc_low"):
        assert absent not in params
    written = dict(re.findall(r"^\.param (\w+)=(\S+)$", (tmp_path / "fit.spice").read_text(), re.MULTILINE))
    assert set(written) == set(params)
    # one start-up from enable presets both tables (the ends may run in a forked part)
    assert [call for call in vco.calls if call[0] == "start"] == [("start", "vco_start")]
    for name in (fit.CENTRES_RECORD[0], fit.LOCK_ENDS):
        assert (tmp_path / name / "presets.txt").read_text() == "{'v(xvco.ctap)': 1.0}"


def centre_table(monkeypatch, centre):
    """A stand-in VCO table whose band centres are centre(band); it keeps the bands of each call."""
    vco = types.ModuleType("vco")
    vco.asked = []

    def vco_table(folder, vdd, points, bands=range(16), name="vco_table", presets=None):
        vco.asked.append(list(bands))
        return np.array([[centre(band)] for band in bands])

    vco.vco_table = vco_table
    monkeypatch.setitem(sys.modules, "vco", vco)
    return vco


@pytest.mark.parametrize("nearest, asked", [(5, [[3, 4, 5, 6, 7]]), (3, [[3, 4, 5, 6, 7], [0, 1, 2]]),
                                            (1, [[3, 4, 5, 6, 7], [0, 1, 2]]),
                                            (0, [[3, 4, 5, 6, 7], [0, 1, 2]]),
                                            (9, [[3, 4, 5, 6, 7], [8, 9, 10]]),
                                            (15, [[3, 4, 5, 6, 7], [8, 9, 10], [11, 12, 13], [14, 15]])])
def test_lock_band_search_takes_the_nearest_band_with_its_neighbours(monkeypatch, tmp_path, nearest, asked):
    vco = centre_table(monkeypatch, lambda band: 5.0e9 + 10e6 - 50e6 * (band - nearest))
    figures = fit.lock_band_search(tmp_path, VDD, CONTROLS)
    assert vco.asked == asked
    centres = fit.measured_centres(figures)
    assert min(centres, key=lambda band: abs(centres[band] - 5.0e9)) == nearest
    assert figures[f"fit_f_b{nearest}_mid"] == pytest.approx(5.01e9)


def test_lock_band_search_picks_the_nearer_of_two(monkeypatch, tmp_path):
    # 5.0 GHz between bands 5 and 6, nearer 6, then nearer 5
    centre_table(monkeypatch, lambda band: 5.0e9 + 30e6 - 50e6 * (band - 5))
    assert fit.measured_centres(fit.lock_band_search(tmp_path, VDD, CONTROLS))[6] == pytest.approx(4.98e9)
    centre_table(monkeypatch, lambda band: 5.0e9 + 20e6 - 50e6 * (band - 5))
    centres = fit.measured_centres(fit.lock_band_search(tmp_path, VDD, CONTROLS))
    assert min(centres, key=lambda band: abs(centres[band] - 5.0e9)) == 5


@pytest.mark.parametrize("centre", [lambda band: 5.0e9 + 50e6 * (band - 5),
                                    lambda band: 5.0e9 - 50e6 * (band - 5) + (80e6 if band == 7 else 0.0),
                                    lambda band: np.nan])
def test_lock_band_search_fails_on_centres_that_do_not_fall(monkeypatch, tmp_path, centre):
    centre_table(monkeypatch, centre)
    with pytest.raises(ValueError):
        fit.lock_band_search(tmp_path, VDD, CONTROLS)


def test_fit_refuses_an_unknown_scope(tmp_path):
    with pytest.raises(ValueError, match="scope"):
        fit.fit(tmp_path, VDD, scope="centres")
