import numpy as np
import pytest

from model import (CLOSED_VECTORS, Unsettled, calibration_figures, closed_run, code, cold_start_figures, control,
                   locked_since, log_failure, param_lines, phase_errors, phase_settled, records, step_comparison,
                   stimulus, worst_lock_time)

VDD = 1.8
PERIOD = 6.4e-9


def clock(t, rises, high=PERIOD / 2, rise_time=20e-12):
    knots, values = [], []
    for edge in rises:
        knots += [edge - rise_time / 2, edge + rise_time / 2, edge + high - rise_time / 2, edge + high + rise_time / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.interp(t, knots, values)


def level(t, times, start=0.0):
    """0 / VDD level that toggles at each of times."""
    value = np.full(len(t), start)
    for moment in times:
        value = np.where(t >= moment, VDD - value, value)
    return value


def edge_waves(errors, cycles=200):
    t = np.arange(0.0, (cycles + 1) * PERIOD, 2e-12)
    ref = 1e-9 + PERIOD * np.arange(cycles)
    return {"time": t, "v(ref)": clock(t, ref), "v(fb)": clock(t, ref + errors)}, ref


def closed_waves(t, locked_at, vctrl=0.80, band=6, trim=9, cal_at=None, cal_fail=False):
    waves = {"time": t, "v(vctrl)": np.full(len(t), vctrl), "v(locked)": level(t, [locked_at])}
    waves.update({f"v(band{bit})": np.full(len(t), VDD * (band >> bit & 1)) for bit in range(4)})
    waves.update({f"v(trim{bit})": np.full(len(t), VDD * (trim >> bit & 1)) for bit in range(5)})
    waves["v(cal_done)"] = level(t, [cal_at] if cal_at else [])
    waves["v(cal_fail)"] = level(t, [cal_at] if cal_at and cal_fail else [])
    return waves


# Phase error at each reference edge

def test_late_and_early_feedback_keep_their_sign():
    errors = np.where(np.arange(200) < 100, 30e-12, -45e-12)
    edges, ref = edge_waves(errors)
    times, measured = phase_errors(edges, VDD)
    assert np.allclose(times, ref, atol=1e-13)
    assert measured[:100] == pytest.approx(np.full(100, 30e-12), abs=0.2e-12)
    assert measured[100:] == pytest.approx(np.full(100, -45e-12), abs=0.2e-12)


def test_too_few_edges_fail():
    edges, _ = edge_waves(np.zeros(20), cycles=20)
    with pytest.raises(ValueError, match="too few edges"):
        phase_errors(edges, VDD)


# Phase settling and the lock flag

def test_phase_settles_at_the_first_edge_inside_the_band():
    edges = 1e-9 + PERIOD * np.arange(300)
    errors = 200e-12 * np.exp(-np.arange(300) / 20.0) + 2e-12
    settled = phase_settled(edges, errors, 10e-12)
    first_inside = int(np.ceil(20.0 * np.log(200 / 10)))
    assert settled == pytest.approx(edges[first_inside])


def test_phase_still_moving_at_the_end_fails():
    edges = 1e-9 + PERIOD * np.arange(300)
    errors = np.linspace(300e-12, 0, 300)
    with pytest.raises(ValueError, match="not within"):
        phase_settled(edges, errors, 10e-12)


def test_lock_flag_last_rise_and_low_at_the_end():
    t = np.linspace(0, 20e-6, 20001)
    assert locked_since(t, level(t, [5e-6, 6e-6, 9e-6]), VDD) == pytest.approx(9e-6, abs=2e-9)
    with pytest.raises(ValueError, match="low at the end"):
        locked_since(t, level(t, [5e-6, 6e-6]), VDD)


def test_cold_start_takes_the_later_of_flag_and_phase():
    cycles = 400
    errors = 300e-12 * np.exp(-np.arange(cycles) / 30.0)
    edges, ref = edge_waves(errors, cycles)
    t = np.linspace(0, edges["time"][-1], 5001)
    settle_edge = ref[int(np.ceil(30.0 * np.log(300 / 10)))]

    early_flag = cold_start_figures(closed_waves(t, 0.2e-6), edges, VDD, rst_at=20e-9)
    assert early_flag["lock_time_s"] == pytest.approx(settle_edge - 20e-9, abs=1e-12)
    late_flag = cold_start_figures(closed_waves(t, 2.0e-6), edges, VDD, rst_at=20e-9)
    assert late_flag["lock_time_s"] == pytest.approx(2.0e-6 - 20e-9, abs=1e-9)
    assert late_flag["band"] == 6


def test_cold_start_off_frequency_is_not_locked():
    cycles = 300
    errors = 1e-12 * np.arange(cycles) - 150e-12
    edges, _ = edge_waves(errors, cycles)
    t = np.linspace(0, edges["time"][-1], 5001)
    with pytest.raises(ValueError, match="not locked"):
        cold_start_figures(closed_waves(t, 0.5e-6), edges, VDD)


def test_cold_start_outside_the_window_is_not_locked():
    edges, _ = edge_waves(np.zeros(300), 300)
    t = np.linspace(0, edges["time"][-1], 5001)
    with pytest.raises(ValueError, match="not locked"):
        cold_start_figures(closed_waves(t, 0.5e-6, vctrl=1.5), edges, VDD)


def test_worst_lock_time_in_either_order():
    fast, slow = {"lock_time_s": 9e-6}, {"lock_time_s": 14e-6}
    assert worst_lock_time({"nominal": fast, "low": slow}) == ("low", 14e-6)
    assert worst_lock_time({"low": slow, "nominal": fast}) == ("low", 14e-6)
    with pytest.raises(ValueError):
        worst_lock_time({})
    with pytest.raises(ValueError):
        worst_lock_time({"nominal": {"lock_time_s": float("nan")}})


# Calibration

def test_calibration_code_and_flags_after_done():
    t = np.linspace(0, 20e-6, 20001)
    figures = calibration_figures(closed_waves(t, 5e-6, trim=19, cal_at=15e-6), VDD)
    assert figures == {"cal_code": 19, "cal_fail": 0, "cal_done_s": pytest.approx(15e-6, abs=2e-9)}
    assert calibration_figures(closed_waves(t, 5e-6, trim=19, cal_at=15e-6, cal_fail=True), VDD)["cal_fail"] == 1


def test_calibration_never_done_fails():
    t = np.linspace(0, 20e-6, 20001)
    with pytest.raises(ValueError, match="cal_done"):
        calibration_figures(closed_waves(t, 5e-6), VDD)


def test_code_bits_are_least_significant_first():
    t = np.zeros(1)
    waves = closed_waves(t, 1.0, band=0b0001, trim=0b10000)
    assert code(waves, "band", 4, 0, VDD) == 1
    assert code(waves, "trim", 5, 0, VDD) == 16


# Run files

def test_parameter_lines_refuse_nan_and_quote_paths():
    assert param_lines({"tstop": 2e-5, "pll_ctrl_library": "/x/pll_ctrl.so"}) == \
        '.param tstop=2e-05\n.param pll_ctrl_library="/x/pll_ctrl.so"\n'
    with pytest.raises(ValueError):
        param_lines({"ref_ppm": float("nan")})


def test_stimulus_drives_reset_and_every_register_pin():
    text = stimulus(VDD, rst_at=30e-9)
    assert "vrst_n rst_n 0 pwl(0 0 3.000000e-08 0" in text
    for pin in ["reg_we", "reg_addr2", "reg_wdata7", "reg_wdata0"]:
        assert f"v{pin} {pin} 0 0" in text


def test_closed_run_without_a_fit_fails(tmp_path):
    with pytest.raises(ValueError, match="no model values"):
        closed_run(tmp_path, VDD, "cold_nominal", {}, stimulus(VDD))


def test_step_comparison_without_a_fit_fails(tmp_path):
    params = {"fit_win_lo": 0.35, "fit_win_mid": 0.85, "fit_win_hi": 1.35, "fit_mid_ratio": 1.0,
              "fit_f_b6_lo": 4.92e9, "fit_f_b6_mid": 5.0e9, "fit_f_b6_hi": 5.08e9}
    with pytest.raises(ValueError, match="no model values"):
        step_comparison(tmp_path, VDD, params, {"band": 6, "vctrl": 0.85})


def test_a_pause_is_no_failure_but_an_abort_is():
    paused = "5 : condition met: stop  when v(locked) > 0.9\ndoAnalyses: pause requested\nsimulation interrupted\n"
    assert log_failure(paused) is None
    assert log_failure(paused + "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05\n")
    assert log_failure("Error: no such vector v(lockd)\n")
    assert log_failure("cm_cosim: failed to load /x/pll_ctrl.so\n")


def test_records_drop_the_rows_past_the_last_point(tmp_path):
    rows = ["time v(vctrl)"] + [f"{0.5e-9 * index:.6e} {0.8 + index:.6e}" for index in range(10)]
    (tmp_path / "closed.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "edges.txt").write_text("time v(ref) v(fb)\n0 0 0\n2.1e-9 1.8 0\n")
    waves, edges = records(tmp_path)
    assert waves["time"][-1] == pytest.approx(2.0e-9)
    assert len(waves["v(vctrl)"]) == 5
    assert edges["time"][-1] == pytest.approx(2.1e-9)
    (tmp_path / "edges.txt").unlink()
    with pytest.raises(ValueError):
        records(tmp_path)


def test_control_pauses_in_turn_and_never_resumes_a_finished_run():
    text = control(VDD, 20e-6, ["v(clock) > 1.15e-05", "v(locked) > 0.9"], 1e-6)
    lines = text.splitlines()
    assert lines[:4] == ["* run control", ".control", "stop when v(clock) > 1.15e-05", "run"]
    assert text.count("resume") == 2
    assert text.count("if time[length(time)-1] < 1.999999998000e-05") == 2
    assert text.index("stop when v(locked) > 0.9") < text.index("+ 1.000000000000e-06")
    assert lines[-4:] == ["wrdata edges.txt v(ref) v(fb)", "linearize",
                          "wrdata closed.txt " + " ".join(CLOSED_VECTORS), ".endc"]
    plain = control(VDD, 5e-6)
    assert "stop" not in plain and "resume" not in plain and "\nrun\n" in plain


def test_phase_still_settling_is_its_own_failure():
    # still drifting 0.5 ps a cycle over the last 50 cycles
    errors = np.linspace(100e-12, 0.0, 200)
    edges, ref = edge_waves(errors)
    with pytest.raises(Unsettled):
        phase_settled(ref, errors, 10e-12)
