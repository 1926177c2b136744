from concurrent.futures import Future
from pathlib import Path

import numpy as np
import pytest

import logic

CASES = Path(__file__).resolve().parent / "cases"


def table(step=60e6):
    """A fitted table with bands 60 MHz apart, 5.45 GHz for band 0 at the window centre. The centre
    slope is 160 MHz/V (160/155 of the mean), so each band's upper half is straight at 160 MHz/V and
    its lower half a parabola through -75 MHz at 0.35 V."""
    params = {"fit_win_lo": 0.35, "fit_win_mid": 0.85, "fit_win_hi": 1.35, "fit_vclamp": 0.85,
              "fit_vdd": 1.8, "fit_iq_mid": 2.0, "fit_trim_slope": 0.45, "fit_mid_ratio": 160 / 155}
    for band in range(16):
        mid = 5.45e9 - band * step
        params[f"fit_f_b{band}_lo"] = mid - 75e6
        params[f"fit_f_b{band}_mid"] = mid
        params[f"fit_f_b{band}_hi"] = mid + 80e6
    return params


# reset test printout

def test_reset_summary_clean_and_unknown():
    assert logic.reset_unknowns((CASES / "logic_reset_clean.txt").read_text()) == 0
    assert logic.reset_unknowns((CASES / "logic_reset_unknown.txt").read_text()) == 2


@pytest.mark.parametrize("text", [(CASES / "logic_reset_crashed.txt").read_text(), "",
                                  "reset_tb samples 0\nreset_tb unknown_bits 0\n",
                                  "reset_tb unknown_bits 0\nreset_tb unknown_bits 0\nreset_tb samples 4\n"])
def test_reset_summary_missing_fails(text):
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns(text)



# unit bench printout

def test_unit_results_clean_and_failed():
    assert logic.unit_results((CASES / "logic_unit_clean.txt").read_text(), "lock_monitor") == (10, [])
    # the lock monitor that counted misses in pairs misses a run of 4 from a rising-edge sample
    assert logic.unit_results((CASES / "logic_unit_failed.txt").read_text(), "lock_monitor") == \
        (10, ["misses_4_rising"])


@pytest.mark.parametrize("text", [(CASES / "logic_unit_crashed.txt").read_text(), "",
                                  "lock_monitor_tb checks 0 failures 0\n",
                                  "lock_monitor_tb check a pass\nlock_monitor_tb checks 1 failures 1\n",
                                  "lock_monitor_tb check a FAIL x\nlock_monitor_tb checks 1 failures 0\n",
                                  "lock_monitor_tb check a pass\nlock_monitor_tb check a pass\n"
                                  "lock_monitor_tb checks 2 failures 0\n",
                                  "lock_monitor_tb check a pass\nlock_monitor_tb check b passed\n"
                                  "lock_monitor_tb checks 1 failures 0\n",
                                  "lock_monitor_tb check a pass\nlock_monitor_tb checks 1 failures 0\n"
                                  "lock_monitor_tb checks 1 failures 0\n"])
def test_unit_results_missing_or_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.unit_results(text, "lock_monitor")


def test_unit_bench_that_cannot_build_counts_as_a_failure(tmp_path):
    missing = tmp_path / "no_such_tb.sv"
    checks, failures, errors = logic.unit_benches(tmp_path, [("lock_monitor", missing, [])])
    assert (checks, failures, len(errors)) == (1, ["lock_monitor.run"], 1)


# waveform table

def test_read_closed_columns_and_edges():
    waves = logic.read_closed(CASES / "logic_closed.txt")
    assert set(waves) == {"time", "ref", "fb", "locked"}
    ref = logic.rising_edges(waves["time"], waves["ref"], 0.9)
    fb = logic.rising_edges(waves["time"], waves["fb"], 0.9)
    assert np.allclose(np.diff(ref), 6.4e-9, atol=10e-12)
    times, errors = logic.phase_errors(ref, fb)
    assert np.allclose(errors, 100e-12, atol=10e-12)
    times, errors = logic.phase_errors(fb, ref)
    assert np.allclose(errors, -100e-12, atol=10e-12)


@pytest.mark.parametrize("name", ["logic_closed_nan.txt", "logic_closed_short.txt", "no_such_file.txt"])
def test_read_closed_garbled_fails(name):
    with pytest.raises(logic.BenchError):
        logic.read_closed(CASES / name)


# digital runs

def test_segments_drop_edge_glitches():
    t = np.arange(0, 100e-9, 0.1e-9)
    values = np.where(t < 40e-9, 15, 16)
    values[400:403] = 31
    runs = logic.segments(t, values)
    assert [run[0] for run in runs] == [15, 16]
    assert runs[1][1] == pytest.approx(40.3e-9, abs=0.2e-9)
    assert logic.value_at(runs, 10e-9) == 15 and logic.value_at(runs, 90e-9) == 16


def test_bus_values_most_significant_first():
    waves = {"time": np.array([0.0, 1.0]), "b1": np.array([1.8, 0.0]), "b0": np.array([0.0, 1.8])}
    assert list(logic.bus_values(waves, ("b1", "b0"), 0.9)) == [2, 1]


def test_largest_step():
    assert logic.largest_step([(16, 0, 1), (15, 1, 2), (14, 2, 3), (15, 3, 4)]) == 1
    assert logic.largest_step([(16, 0, 1), (9, 1, 2)]) == 7
    assert logic.largest_step([(9, 0, 1), (16, 1, 2)]) == 7


def test_false_lock_edges_with_grace():
    period = 6.4e-9
    times = np.arange(100) * period
    errors = np.zeros(100)
    errors[50:] = 2e-9
    locked = [(0, 0.0, 10 * period), (1, 10 * period, 99 * period)]
    bad = logic.false_lock_edges(times, errors, locked, 1e-9, grace_cycles=20, period=period)
    assert len(bad) == 30 and bad[0] == pytest.approx(50 * period)
    locked = [(1, 10 * period, 60 * period)]
    assert len(logic.false_lock_edges(times, errors, locked, 1e-9, grace_cycles=20, period=period)) == 0
    assert len(logic.false_lock_edges(times, -errors, [(1, 0.0, 99 * period)], 1e-9, 20, period)) == 30



def lock_detector_timing(low_cycles, count=40, period=6.4e-9):
    """clk_cfg's edges and phase_ok's runs as the model gives them: clk_cfg toggles 366 ps after each
    rising reference edge, and phase_ok takes the cycle's result 222 ps after the falling edge."""
    samples = np.arange(count) * period + 366e-12
    runs, start = [], 0.0
    for cycle in range(count):
        renewed = cycle * period + 0.5 * period + 222e-12
        value = 0 if cycle in low_cycles else 1
        if runs and runs[-1][0] == value:
            continue
        if runs:
            runs[-1] = (runs[-1][0], start, renewed)
        runs.append((value, renewed, None))
        start = renewed
    runs[0] = (runs[0][0], 0.0, runs[0][2])
    runs[-1] = (runs[-1][0], runs[-1][1], count * period)
    return samples, runs, period


def test_both_edges_rising_and_falling():
    t = np.linspace(0, 40e-9, 4001)
    clock = np.where((t // 6.4e-9) % 2 == 0, 0.0, 1.8)
    found = logic.both_edges(t, clock, 0.9)
    assert len(found) == 6
    assert found == pytest.approx(np.arange(1, 7) * 6.4e-9, abs=10e-12)
    assert logic.both_edges(t, 1.8 - clock, 0.9) == pytest.approx(found)


def test_miss_run_time_reads_the_cycle_the_monitor_reads():
    # low for cycles 10 to 12, then 20 to 24: the monitor reads cycle k at edge k + 1, so the fourth
    # miss in a row is cycle 23 at edge 24, where a read at half a period would give 24.5 periods
    samples, runs, period = lock_detector_timing({10, 11, 12, 20, 21, 22, 23, 24})
    found = logic.miss_run_time(samples, runs, 0.0, 40 * period)
    assert found == pytest.approx(24 * period + 366e-12, abs=1e-12)
    three = logic.miss_run_time(samples, runs, 0.0, 40 * period, misses=3)
    assert three == pytest.approx(13 * period + 366e-12, abs=1e-12)
    assert logic.miss_run_time(samples, runs, 22.5 * period, 40 * period) is None
    assert logic.miss_run_time(samples, runs, 0.0, 24 * period) is None


def test_miss_run_time_three_misses_and_a_hit_restart_the_count():
    samples, runs, period = lock_detector_timing({5, 6, 7, 9, 10, 11})
    assert logic.miss_run_time(samples, runs, 0.0, 40 * period) is None
    samples, runs, period = lock_detector_timing({5, 6, 7, 8, 10, 11})
    assert logic.miss_run_time(samples, runs, 0.0, 40 * period) == pytest.approx(9 * period + 366e-12, abs=1e-12)


def test_miss_run_time_sample_outside_the_waveform_fails():
    samples, runs, period = lock_detector_timing({5, 6, 7, 8})
    with pytest.raises(logic.BenchError):
        logic.miss_run_time(samples + 50 * period, runs, 0.0, 100 * period)


# fitted model

def test_band_frequency_continues_past_the_window():
    params = table()
    assert logic.band_frequency(params, 0, 0.85) == pytest.approx(5.45e9)
    assert logic.band_frequency(params, 0, 1.35) == pytest.approx(5.53e9)
    assert logic.band_frequency(params, 0, 1.85) == pytest.approx(5.61e9)
    assert logic.band_frequency(params, 2, 0.35) == pytest.approx(5.255e9)
    assert logic.band_frequency(params, 2, 0.35, scale=2) == pytest.approx(10.51e9)


def test_search_bands_nearest_and_ties():
    params = table()
    # 5.00 GHz lies between band 7 (5.03) and band 8 (4.97), nearer neither by 2 counts
    assert logic.search_bands(params, 5.0e9 / 32) == {7, 8}
    # 5.035 GHz: band 7 by far
    assert logic.search_bands(params, 5.035e9 / 32) == {7}
    assert logic.search_bands(params, 4.965e9 / 32) == {8}
    assert logic.best_band(params, 5.035e9 / 32) == 7
    assert logic.best_band(params, 4.965e9 / 32) == 8


def test_band_reaches_inside_the_window_only():
    params = table()
    params.update({"fit_vc_low": 0.35, "fit_vc_high": 1.35})
    # band 8 spans 4.895 to 5.050 GHz between the flags, band 6 5.015 to 5.170 GHz
    assert logic.band_reaches(params, 8, 5.0e9 / 32) is True
    assert logic.band_reaches(params, 6, 5.0e9 / 32) is False
    assert logic.band_reaches(params, 10, 5.0e9 / 32) is False
    assert logic.band_reaches(params, 6, 5.013e9 / 32) is None
    assert logic.band_reaches(params, 8, 5.053e9 / 32) is None


def test_unreachable_band_either_side():
    params = table()
    params.update({"fit_vc_low": 0.35, "fit_vc_high": 1.35})
    # 5.0 GHz: bands 7 and 8 reach it, 6 and 9 miss it
    assert logic.unreachable_band(params, 5.0e9 / 32, 7, 1) == 9
    assert logic.unreachable_band(params, 5.0e9 / 32, 8, -1) == 6
    with pytest.raises(logic.BenchError):
        logic.unreachable_band(params, 5.5e9 / 32, 0, -1)


def test_ideal_code_sign_and_size():
    params = table()
    assert logic.ideal_code(params) == pytest.approx(16 - 2.0 / 0.45)
    assert logic.ideal_code(params, iq_extra=-4.0) == pytest.approx(16 + 2.0 / 0.45)
    params["fit_trim_slope"] = -0.45
    assert logic.ideal_code(params) == pytest.approx(16 + 2.0 / 0.45)
    params["fit_trim_slope"] = 0.0
    with pytest.raises(logic.BenchError):
        logic.ideal_code(params)



def test_slip_case_locks_below_the_rail_and_steps_past_it():
    params = table()
    case = logic.slip_case("slip", params, 0.004, relock=True)
    band = logic.best_band(params, logic.FREF)
    target = 32 * logic.FREF
    lock = params["fit_vdd"] - logic.LOCK_BELOW_RAIL
    rail = params["fit_vdd"] - logic.RAIL_MARGIN
    assert case.vco_scale * logic.band_frequency(params, band, lock) == pytest.approx(target)
    # after the step the rail falls short of the target by 0.4%
    assert case.vco_scale * (1 + case.scale_step) * logic.band_frequency(params, band, rail) == \
        pytest.approx((1 - 0.004) * target)
    assert case.scale_step < -0.004
    assert case.scale_at == logic.STEP_AT
    slow = logic.slip_case("slip", params, 0.001, relock=False)
    assert slow.scale_step == pytest.approx(case.scale_step + 0.003, rel=0.05)
    assert slow.scale_at == logic.STEP_AT


def test_oscillator_step_in_the_case_deck():
    params = dict(table(), fit_vco_startup=200e-9)
    case = logic.Case("step", 10e-6, vco_scale=1.02, scale_step=-0.005, scale_at=6e-6, flags_held=("vc_high",))
    text = logic.case_text(case, params)
    assert ".param case_vco_scale=1.02 case_scale_step=-0.005 case_scale_at=6e-06" in text
    assert ".param fit_vc_high={2*fit_vdd}" in text and "fit_vc_low" not in text
    assert "refclock" not in text
    # without a step the deck's defaults are written back unchanged
    plain = logic.case_text(logic.Case("plain", 10e-6), params)
    assert ".param case_vco_scale=1 case_scale_step=0 case_scale_at=1" in plain
    assert "fit_vc_high" not in plain


# stimulus

def test_stimulus_holds_the_write_address():
    stimulus = logic.Stimulus(1.8).write(1e-6, logic.BAND, 5).read(2e-6, logic.TRIM)
    assert stimulus.address_at(0.5e-6) == logic.STATUS
    assert stimulus.address_at(1e-6 + 5e-9) == logic.BAND
    assert stimulus.address_at(1.5e-6) == logic.STATUS
    assert stimulus.address_at(2.5e-6) == logic.TRIM
    for line in stimulus.text().splitlines()[1:]:
        if "pwl(" in line:
            numbers = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
            assert np.all(np.diff(numbers[0::2]) > 0)


# case runs

def test_failed_runs_count_in_case_order():
    runs = []
    for name in ("first", "second"):
        run = Future()
        run.set_exception(logic.BenchError(f"{name}: ngspice failed"))
        runs.append(run)
    bench_cases = [logic.Case("first", 1e-6), logic.Case("second", 1e-6)]
    failures, checks, ran = logic.judge_cases(bench_cases, runs, table(), 1.8)
    assert failures == ["first.run", "second.run"]
    assert (checks, ran) == (2, 0)


# design values of the model

def test_design_values_of_the_model_file():
    values = logic.design_values()
    assert values["fit_vdd"] == 1.8
    assert (values["fit_r"], values["fit_c1"], values["fit_c2"]) == (10e3, 24e-12, 1.6e-12)
    assert values["fit_iup_mid"] == values["fit_idn_mid"] == 400e-6
    # 60 MHz a band down from 5.45 GHz, 150 MHz/V across the 1 V window
    assert values["fit_f_b0_mid"] == pytest.approx(5.45e9)
    assert values["fit_f_b15_mid"] == pytest.approx(4.55e9)
    assert values["fit_f_b7_hi"] - values["fit_f_b7_lo"] == pytest.approx(150e6)
    # zero I/Q error halfway between codes 15 and 16
    assert logic.ideal_code(values) == pytest.approx(15.5)
    assert all(f"fit_f_b{band}_{end}" in values for band in range(16) for end in ("lo", "mid", "hi"))


def test_design_values_garbled_or_missing_fail(tmp_path):
    path = tmp_path / "design.spice"
    path.write_text("* design\n.param fit_r=10e3 fit_c1=24e-12\n")
    assert logic.design_values(path) == {"fit_r": 10e3, "fit_c1": 24e-12}
    for text in (".param fit_r=10k\n", ".param fit_r=1 fit_r=2\n", "r1 a b 10k\n", ".param fit_r=nan\n",
                 ".param =3\n"):
        path.write_text(text)
        with pytest.raises(logic.BenchError):
            logic.design_values(path)
    with pytest.raises(logic.BenchError, match="no design values"):
        logic.design_values(tmp_path / "none.spice")
