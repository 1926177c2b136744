from pathlib import Path

import numpy as np
import pytest

import vco


def tank(frequencies, spans, swing=0.6, step=4e-12):
    """Differential tap record running at each frequency for its span, phase continuous."""
    t = np.arange(0.0, sum(spans), step)
    f = np.select([t < sum(spans[:k + 1]) for k in range(len(spans))], frequencies, frequencies[-1])
    phase = 2 * np.pi * np.cumsum(f) * step
    vd = swing * np.sin(phase)
    return {"time": t, "v(tap_p)": 1.0 + vd / 2, "v(tap_n)": 1.0 - vd / 2}


def chirp(f_final, f_offset, tau, stop, start=0.0, swing=0.6, step=4e-12):
    t = np.arange(0.0, stop, step)
    f = f_final + f_offset * np.exp(-(t - start) / tau)
    vd = np.where(t >= start, swing, 0.0) * np.sin(2 * np.pi * np.cumsum(f) * step)
    return {"time": t, "v(tap_p)": 1.0 + vd / 2, "v(tap_n)": 1.0 - vd / 2}


def test_early_late_reads_each_half():
    f_early, f_late, swing = vco.early_late(tank([5.0e9, 5.002e9], [4e-9, 4e-9]), "case")
    assert f_early == pytest.approx(5.0e9, abs=0.3e6)
    assert f_late == pytest.approx(5.002e9, abs=0.3e6)
    assert swing == pytest.approx(0.6, rel=0.01)


def test_early_late_keeps_the_order():
    f_early, f_late, _ = vco.early_late(tank([5.002e9, 5.0e9], [4e-9, 4e-9]), "case")
    assert f_late - f_early == pytest.approx(-2e6, abs=0.6e6)


def test_early_late_fails_without_oscillation():
    record = tank([5e9, 5e9], [4e-9, 4e-9], swing=0.01)
    with pytest.raises(ValueError, match="does not oscillate"):
        vco.early_late(record, "silent")


def test_settling_from_enable_known_answer():
    # 20 MHz off at the start, 20 ns time constant: within 0.2 MHz after 20 ns * ln(100)
    record = chirp(5.0e9, 20e6, 20e-9, 300e-9, start=10e-9)
    seconds, final = vco.settling_from_enable(record, edge=10e-9)
    assert final == pytest.approx(5.0e9, abs=0.05e6)
    assert seconds == pytest.approx(20e-9 * np.log(100), abs=8e-9)


def test_settling_from_enable_fails_when_still_moving():
    record = chirp(5.0e9, 20e6, 200e-9, 150e-9)
    with pytest.raises(ValueError, match="still moves"):
        vco.settling_from_enable(record, edge=0.0)


def test_settling_from_enable_fails_without_start():
    record = chirp(5.0e9, 0.0, 1e-9, 100e-9, swing=0.0)
    with pytest.raises(ValueError, match="does not start"):
        vco.settling_from_enable(record, edge=0.0)


def test_band_levels_are_binary_lsb_first():
    assert vco.band_levels(5, 1.8) == [1.8, 0.0, 1.8, 0.0]
    assert vco.band_levels(8, 1.8) == [0.0, 0.0, 0.0, 1.8]
    with pytest.raises(ValueError):
        vco.band_levels(16, 1.8)


def test_chain_sweeps_the_controls_of_each_band():
    assert vco.chain([0, 1, 2], [0.3, 0.8]) == [(0, 0), (0, 1), (1, 1), (1, 0), (2, 0), (2, 1)]


def test_point_control_presets_every_slow_node():
    first = vco.make_point("b00_c0", 0, 0.35, 2, 40e-9, values=vco.rough_presets(1.8))
    second = vco.make_point("b00_c1", 0, 0.85, 1, 16e-9)
    text = vco.point_control([first, second], 1.8)
    for key, node in vco.PRESETS.items():
        assert f".ic {node}={{preset_{key}}}" in text
        assert f"alterparam preset_{key} = $carry_{key}" in text
    assert "set point_names = ( b00_c0 b00_c1 )" in text
    assert "set point_preset = ( 2 1 )" in text
    assert "set point_band0 = ( 0 0 )" in text


def test_tuning_figures_known_table():
    controls = [0.35, 0.45, 0.8, 0.9, 1.25, 1.35]
    # three bands 100 MHz apart, each 150 MHz wide, 100 MHz/V in the middle
    base = np.array([5.15e9, 5.05e9, 4.95e9])
    shape = np.array([-75e6, -55e6, -5e6, 5e6, 55e6, 75e6])
    freq = base[:, None] + shape[None, :]
    figures = vco.tuning_figures(freq, controls, np.full_like(freq, 0.6))
    assert figures["overlap_min_mhz"] == pytest.approx(50.0)
    assert figures["kvco_max_mhz_per_v"] == pytest.approx(100.0)
    assert figures["kvco_low_min_mhz_per_v"] == pytest.approx(200.0)
    assert figures["kvco_top_min_mhz_per_v"] == pytest.approx(200.0)
    assert figures["fmin_ghz"] == pytest.approx(4.875)
    assert figures["fmax_ghz"] == pytest.approx(5.225)
    assert figures["reach_up_mhz"] == pytest.approx(75.0)


def test_tuning_figures_overlap_sign():
    controls = [0.35, 0.45, 0.8, 0.9, 1.25, 1.35]
    base = np.array([5.05e9, 4.95e9, 4.85e9])
    shape = np.array([-40e6, -30e6, -5e6, 5e6, 30e6, 40e6])
    figures = vco.tuning_figures(base[:, None] + shape[None, :], controls, np.ones((3, 6)))
    assert figures["overlap_min_mhz"] == pytest.approx(-20.0)


def test_settled_startup_doubles_an_unsettled_run(monkeypatch, tmp_path):
    lengths = []

    def record(folder, vdd, band, control, q, stop, name):
        lengths.append(stop)
        # 60 ns time constant: still moving after 150 ns, settled well before 300 ns
        return chirp(5.0e9, 20e6, 60e-9 if stop < 200e-9 else 30e-9, stop)

    monkeypatch.setattr(vco, "startup_record", record)
    _, seconds, final = vco.settled_startup(tmp_path, 1.8, 7, 0.9, 11, stop=150e-9)
    assert lengths == [150e-9, 300e-9]
    assert final == pytest.approx(5.0e9, abs=0.05e6)
    assert seconds == pytest.approx(30e-9 * np.log(100), abs=8e-9)


def test_settled_startup_keeps_a_settled_first_run(monkeypatch, tmp_path):
    lengths = []

    def record(folder, vdd, band, control, q, stop, name):
        lengths.append(stop)
        return chirp(5.0e9, 20e6, 20e-9, stop)

    monkeypatch.setattr(vco, "startup_record", record)
    vco.settled_startup(tmp_path, 1.8, 7, 0.9, 11, stop=300e-9)
    assert lengths == [300e-9]


def test_settled_startup_reports_a_tank_that_never_starts(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "startup_record",
                        lambda folder, vdd, band, control, q, stop, name: chirp(5.0e9, 0.0, 1e-9, stop, swing=0.0))
    ok, seconds, swing = vco.startup_case(tmp_path, 1.8, 15, 0.35, 10, stop=100e-9)
    assert ok == 0 and np.isnan(seconds) and swing == 0.0
    with pytest.raises(ValueError, match="does not start"):
        vco.vco_startup(tmp_path, 1.8)


def test_settled_startup_fails_when_the_long_run_still_moves(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "startup_record",
                        lambda folder, vdd, band, control, q, stop, name: chirp(5.0e9, 20e6, 200e-9, stop))
    with pytest.raises(ValueError, match="still moves"):
        vco.settled_startup(tmp_path, 1.8, 7, 0.9, 11, stop=100e-9)


def test_settling_from_enable_catches_a_slow_creep():
    # 100 ns time constant: within 0.2 MHz over the last 20 ns, but 0.4 MHz from its end
    record = chirp(5.0e9, 20e6, 100e-9, 400e-9)
    with pytest.raises(ValueError, match="still moves"):
        vco.settling_from_enable(record, edge=0.0)


def growing(stop, start, tau, swing=0.6, frequency=5.0e9, creep=0.0, creep_tau=200e-9, step=4e-12):
    """Tap record whose swing grows from start towards its final value with time constant tau."""
    t = np.arange(0.0, stop, step)
    amplitude = np.where(t >= start, swing * (1.0 - np.exp(-(t - start) / tau)), 0.0)
    f = frequency + creep * np.exp(-t / creep_tau)
    vd = amplitude * np.sin(2 * np.pi * np.cumsum(f) * step)
    return {"time": t, "v(tap_p)": 1.0 + vd / 2, "v(tap_n)": 1.0 - vd / 2}


def test_swing_start_known_answer():
    # within 10% of the final swing at start + tau * ln(10)
    record = growing(400e-9, 50e-9, 30e-9)
    seconds, final = vco.swing_start(record, edge=10e-9)
    assert final == pytest.approx(0.6, rel=0.01)
    assert seconds == pytest.approx(40e-9 + 30e-9 * np.log(10), abs=1.5e-9)


def test_swing_start_reads_none_without_start():
    seconds, final = vco.swing_start(growing(400e-9, 50e-9, 30e-9, swing=0.002), edge=0.0)
    assert seconds is None and final < vco.MIN_AMPLITUDE


def test_swing_start_reads_none_while_still_growing():
    # 300 ns time constant: about 6% growth over the last 40 ns of a 400 ns run
    seconds, _ = vco.swing_start(growing(400e-9, 50e-9, 300e-9), edge=0.0)
    assert seconds is None


def test_startup_case_runs_once_and_judges_the_swing(monkeypatch, tmp_path):
    lengths = []

    def record(folder, vdd, band, control, q, stop, name):
        lengths.append(stop)
        # frequency still creeping at the end, which the swing judgement leaves alone
        return growing(stop, 60e-9, 25e-9, creep=20e6)

    monkeypatch.setattr(vco, "startup_record", record)
    ok, seconds, swing = vco.startup_case(tmp_path, 1.8, 15, 0.35, 10)
    assert lengths == [vco.SWING_STOP]
    assert ok == 1
    assert seconds == pytest.approx(59e-9 + 25e-9 * np.log(10), abs=1.5e-9)
    assert swing == pytest.approx(0.6, rel=0.01)


def test_startup_case_reads_zero_for_a_tank_that_never_starts(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "startup_record",
                        lambda folder, vdd, band, control, q, stop, name: growing(stop, 50e-9, 30e-9, swing=0.0))
    ok, seconds, _ = vco.startup_case(tmp_path, 1.8, 15, 0.35, 10)
    assert ok == 0 and np.isnan(seconds)


def test_split_bands_in_four_runs_of_neighbours():
    assert vco.split_bands(range(16)) == [[0, 1, 2, 3], [4, 5, 6, 7], [8, 9, 10, 11], [12, 13, 14, 15]]
    assert vco.split_bands(range(6)) == [[0, 1], [2, 3], [4], [5]]
    assert vco.split_bands([7, 8]) == [[7], [8]]


def test_vco_table_runs_four_chains_and_keeps_the_points_for_the_fit(monkeypatch, tmp_path):
    calls = []

    def measure(folder, vdd, bands, controls, q=vco.Q_NOMINAL):
        calls.append((Path(folder).name, list(bands)))
        Path(folder).mkdir(parents=True, exist_ok=True)
        for band in bands:
            for index in range(len(controls)):
                (Path(folder) / f"b{band:02d}_c{index}.txt").write_text(f"{band} {index}\n")
        freq = np.array([[5e9 - 1e8 * band + 1e8 * control for control in controls] for band in bands])
        return freq, np.zeros_like(freq), np.full_like(freq, 0.6), 0

    monkeypatch.setattr(vco, "measure_points", measure)
    freq = vco.vco_table(tmp_path, 1.8, [0.35, 0.85, 1.35])
    assert sorted(calls) == [("chain0", [0, 1, 2, 3]), ("chain1", [4, 5, 6, 7]),
                             ("chain2", [8, 9, 10, 11]), ("chain3", [12, 13, 14, 15])]
    assert freq.shape == (16, 3)
    assert freq[9, 2] == pytest.approx(5e9 - 9e8 + 1.35e8)
    assert (tmp_path / "vco_table" / "b13_c1.txt").read_text() == "13 1\n"


def test_vco_table_fails_on_drift_in_any_chain(monkeypatch, tmp_path):
    def measure(folder, vdd, bands, controls, q=vco.Q_NOMINAL):
        Path(folder).mkdir(parents=True, exist_ok=True)
        for band in bands:
            for index in range(len(controls)):
                (Path(folder) / f"b{band:02d}_c{index}.txt").write_text("0\n")
        freq = np.full((len(bands), len(controls)), 5e9)
        drift = np.where(np.array(bands)[:, None] == 10, 0.3e6, 0.0) * np.ones_like(freq)
        return freq, drift, np.full_like(freq, 0.6), 0

    monkeypatch.setattr(vco, "measure_points", measure)
    with pytest.raises(ValueError, match="band 10"):
        vco.vco_table(tmp_path, 1.8, [0.35, 0.85, 1.35])


def test_run_points_repeats_an_aborted_run_once_on_a_shifted_grid(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    runs = []

    def run_deck(folder, deck, name, stops=()):
        runs.append((name, (Path(folder) / "points.spice").read_text()))
        if len(runs) == 1:
            raise vco.Aborted("ngspice reported 'tran simulation(s) aborted'")

    monkeypatch.setattr(vco, "run_deck", run_deck)
    monkeypatch.setattr(vco, "read_wrdata", lambda path: {"time": np.zeros(1)})
    point = vco.make_point("b12_c0", 12, 0.35, 2, 40e-9, values=vco.rough_presets(1.8))
    vco.run_points(tmp_path, 1.8, [point])
    assert [name for name, _ in runs] == ["points", "points_shifted1"]
    assert "set point_stop = ( 4e-08 )" in runs[0][1]
    assert "set point_stop = ( 4.01e-08 )" in runs[1][1]


def test_run_points_fails_when_every_shifted_run_aborts(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")

    def run_deck(folder, deck, name, stops=()):
        raise vco.Aborted(f"ngspice reported 'tran simulation(s) aborted' on {name}")

    monkeypatch.setattr(vco, "run_deck", run_deck)
    point = vco.make_point("b12_c0", 12, 0.35, 2, 40e-9, values=vco.rough_presets(1.8))
    with pytest.raises(ValueError, match="points_shifted2"):
        vco.run_points(tmp_path, 1.8, [point])


LAST_STEP_LOG = """ Reference value :  3.89200e-08doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 5e-24: trouble with node "xbias.en_b"


tran simulation(s) aborted

No. of Data Rows : 1501
"""


def test_last_step_abort_at_the_stop_is_the_end():
    vco.check_log(LAST_STEP_LOG.format(time="4e-08"), "points", [24e-9, 40e-9])


@pytest.mark.parametrize("time, stops", [("3.9e-08", [40e-9]), ("4e-08", []), ("4e-08", [44e-9])])
def test_abort_away_from_a_stop_fails(time, stops):
    with pytest.raises(vco.Aborted):
        vco.check_log(LAST_STEP_LOG.format(time=time), "points", stops)


def test_abort_without_a_time_fails():
    with pytest.raises(vco.Aborted):
        vco.check_log("tran simulation(s) aborted\n", "points", [40e-9])


def test_error_line_fails():
    with pytest.raises(ValueError):
        vco.check_log("Error: no such vector v(x)\n", "points", [40e-9])
