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


# pauses and spans of a run in pipe mode

PAUSE_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
3 : condition met: stop  when time > 4e-08
doAnalyses: pause requested

tran simulation interrupted
ngspice 140 -> resume
4 : condition met: stop  when time > 5.2e-08
doAnalyses: pause requested
simulation interrupted
"""


def test_a_pause_is_no_interruption():
    vco.check_log(PAUSE_LOG, "bands", [1e-6])


def test_an_iteration_limit_at_a_stop_is_a_pause():
    log = ("9 : condition met: stop  when v(clock) > 4e-08\n"
           "doAnalyses: Too many iterations without convergence\n\n"
           "tran simulation interrupted\nngspice 9892 -> resume\n")
    vco.check_log(log, "bands", [1e-6])


def test_an_iteration_limit_away_from_a_stop_fails():
    log = "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
    with pytest.raises(ValueError, match="interrupted"):
        vco.check_log(log, "bands", [1e-6])


def test_an_interruption_without_a_pause_fails():
    with pytest.raises(ValueError, match="interrupted"):
        vco.check_log("doAnalyses: TRAN\ntran simulation interrupted\n", "bands", [1e-6])


def test_a_question_fails():
    with pytest.raises(ValueError, match="y/n"):
        vco.check_log(PAUSE_LOG + "Do you want to run the simulation anyway? y/n\n", "bands", [1e-6])


def test_span_commands_copy_the_span_into_a_plot_of_its_own():
    text = vco.span_commands("../b07_c1.txt", ["v(tap_p)", "v(xvco.ctap)"], 2.5e-8)
    lines = text.splitlines()
    assert "let span_first = floor(length(time) * (1 - mean(time ge 2.500000000000e-08)) + 0.5)" in lines
    assert "let span_1 = v(xvco.ctap)[span_first, span_last]" in lines
    assert "let v(xvco.ctap) = {$run_plot}.span_1" in lines
    assert lines.index("setplot new") < lines.index("wrdata ../b07_c1.txt v(tap_p) v(xvco.ctap)")
    assert lines[-1] == "unlet span_last span_first span_time span_0 span_1"


def test_step_commands_move_every_bit_from_one_band_to_the_next():
    lines = vco.step_commands(1.8, 7, 8, 1.2e-7).splitlines()
    assert lines[:4] == ["alter vfrom0 dc = 1.8", "alter vfrom1 dc = 1.8", "alter vfrom2 dc = 1.8",
                         "alter vfrom3 dc = 0"]
    assert lines[4:8] == ["alter vto0 dc = 0", "alter vto1 dc = 0", "alter vto2 dc = 0", "alter vto3 dc = 1.8"]
    assert lines[8] == "alter vstep_at dc = 1.200000000000e-07"


def test_pauses_stop_on_the_clock_node_not_on_time():
    assert vco.resume_commands(5.2e-8) == "delete all\nstop when v(clock) > 5.200000000000e-08\nresume\n"


def test_bands_control_starts_in_the_first_band_from_the_presets():
    text = vco.bands_control(1.8, 0.85, 5, vco.rough_presets(1.8), 11, 40e-9, 1e-6)
    assert ".param control=0.85000 qcoil=11 kick=0.02 ramp=1e-09 band0=1.8 band1=0 band2=1.8 band3=0" in text
    assert ".ic v(xvco.xcore.peak)=0.756000" in text
    assert "stop when v(clock) > 4.000000000000e-08" in text
    assert "v(clock)" in text.split("save ")[1].splitlines()[0]
    assert "tran 4e-12 1.000000000000e-06 0 4e-12" in text
    assert text.index("stop when") < text.index("tran ")


SETTLED_PRESETS = {"ctap": 0.9962, "vgb": 0.605, "ctl": 0.9866, "ci": 0.9864, "peak": 0.7537}
SETTLED_PRESETS_SEEN = []


class FakeRun:
    """Stands in for a paused ngspice run: follows the band steps and pauses that the bench sends
    and writes a tank record for each span. Each band runs at its own frequency plus an offset that
    decays after each step with time constant tau."""

    def __init__(self, folder, first, frequency, offset=0.0, tau=5e-9, stop=40e-9, step=4e-12):
        self.folder = Path(folder)
        self.band, self.step_at, self.now, self.stop = first, 0.0, 0.0, stop
        self.frequency, self.offset, self.tau, self.grid = frequency, offset, tau, step
        self.sent = []
        self.levels = [0.0] * 4

    def send(self, commands):
        self.sent.append(commands)
        for line in commands.splitlines():
            words = line.split()
            if line.startswith("alter vto"):
                self.levels[int(words[1][3:])] = float(words[-1])
            elif line.startswith("alter vstep_at"):
                self.step_at = float(words[-1])
                self.band = sum(1 << bit for bit in range(4) if self.levels[bit] > 0.9)
            elif line.startswith("stop when v(clock) >"):
                self.stop = float(words[-1])
            elif line.startswith("let span_first"):
                start = float(line.split("time ge ")[1].split(")")[0])
            elif line.startswith("wrdata"):
                self.write(words[1], start)

    def write(self, name, start):
        self.now = self.stop + self.grid / 2
        t = np.arange(self.step_at, self.now, self.grid)
        f = self.frequency(self.band) + self.offset * np.exp(-(t - self.step_at) / self.tau)
        vd = 0.6 * np.sin(2 * np.pi * np.cumsum(f) * self.grid)
        keep = t >= start
        rows = ["time v(tap_p) v(tap_n)"] + [f"{a:.12e} {1 + b / 2:.9e} {1 - b / 2:.9e}"
                                             for a, b in zip(t[keep], vd[keep])]
        (self.folder / name).write_text("\n".join(rows) + "\n")


def band_frequency(band):
    return 5.3e9 - 50e6 * band


def test_dwell_in_bands_steps_through_the_sequence(tmp_path):
    run = FakeRun(tmp_path, 3, band_frequency)
    files = {band: f"b{band:02d}.txt" for band in (3, 4, 5)}
    results = vco.dwell_in_bands(run, 1.8, [3, 4, 5], files)
    for band in (3, 4, 5):
        f_early, f_late, swing, tries = results[band]
        assert f_late == pytest.approx(band_frequency(band), abs=0.1e6)
        assert tries == 0
        assert swing == pytest.approx(0.6, rel=0.01)
    # each later band dwells BAND_DWELL after the pause that ended the band before
    assert run.now == pytest.approx(vco.LEAD_DWELL + 2 * vco.BAND_DWELL, abs=20e-12)
    assert "alter vstep_at dc" in run.sent[1] and "alter vto2 dc = 1.8" in run.sent[1]


def test_dwell_in_bands_extends_a_band_that_still_moves(tmp_path):
    # 20 MHz off after each step with 3 ns: the drift falls under 0.2 MHz only after extensions
    run = FakeRun(tmp_path, 0, band_frequency, offset=20e6, tau=3e-9)
    results = vco.dwell_in_bands(run, 1.8, [0, 1], {0: "b00.txt", 1: "b01.txt"})
    tries = results[1][3]
    assert tries >= 1
    f_early, f_late, _, _ = results[1]
    assert abs(f_late - f_early) <= vco.DRIFT_LIMIT
    # the extended dwell is BAND_DWELL plus EXTEND a try
    assert run.now - run.step_at == pytest.approx(vco.BAND_DWELL + tries * vco.EXTEND, abs=1e-11)


def test_dwell_in_bands_fails_after_its_tries(tmp_path):
    # 100 MHz off with 1 us: about 0.3 MHz between the windows through every longer dwell
    run = FakeRun(tmp_path, 0, band_frequency, offset=100e6, tau=1e-6)
    with pytest.raises(ValueError, match="band 0 still moves"):
        vco.dwell_in_bands(run, 1.8, [0, 1], {0: "b00.txt", 1: "b01.txt"})
    assert len(run.sent) == vco.EXTEND_TRIES + 1


def test_stepped_runs_cut_where_the_unit_of_4_or_8_is_released():
    assert vco.stepped_runs(list(range(16))) == [list(range(8)), list(range(8, 16))]
    assert vco.stepped_runs([1, 0]) == [[1, 0]]
    assert vco.stepped_runs([14, 15]) == [[14, 15]]
    assert vco.stepped_runs([15, 14, 13, 12, 11, 10]) == [[15, 14, 13, 12], [11, 10]]
    assert vco.stepped_runs([7]) == [[7]]


def test_stepped_runs_cut_where_a_band_is_skipped():
    assert vco.stepped_runs([0, 14, 15]) == [[0], [14, 15]]
    assert vco.stepped_runs([0, 3, 4, 5, 6, 14, 15]) == [[0], [3, 4, 5, 6], [14, 15]]
    assert vco.stepped_runs([15, 14, 9, 8]) == [[15, 14], [9, 8]]


def test_measure_bands_runs_each_control_in_its_stepped_runs(monkeypatch, tmp_path):
    calls = []

    presets = dict(SETTLED_PRESETS)
    started = []

    def enable_presets(folder, vdd):
        started.append(Path(folder))
        return presets, {}

    def step_bands(folder, vdd, control, sequence, files, q=vco.Q_NOMINAL, hold=(), presets=None):
        assert presets is SETTLED_PRESETS_SEEN[0]
        calls.append((Path(folder).name, control, list(sequence), dict(files)))
        return {band: (band_frequency(band) + 1e8 * control - 0.1e6, band_frequency(band) + 1e8 * control,
                       0.6, band % 2) for band in sequence}

    SETTLED_PRESETS_SEEN[:] = [presets]
    monkeypatch.setattr(vco, "enable_presets", enable_presets)
    monkeypatch.setattr(vco, "step_bands", step_bands)
    freq, drift, swing, extensions = vco.measure_bands(tmp_path, 1.8, [6, 7, 8, 9], [0.35, 1.35])
    assert started == [tmp_path / "preset"]
    calls.sort()
    assert [call[:3] for call in calls] == [("c0_r0", 0.35, [6, 7]), ("c0_r1", 0.35, [8, 9]),
                                            ("c1_r0", 1.35, [6, 7]), ("c1_r1", 1.35, [8, 9])]
    assert calls[1][3] == {8: "../b08_c0.txt", 9: "../b09_c0.txt"}
    assert freq[3, 1] == pytest.approx(band_frequency(9) + 1.35e8)
    assert drift[0, 0] == pytest.approx(0.1e6)
    assert extensions.tolist() == [[0, 0], [1, 1], [0, 0], [1, 1]]


def test_measure_bands_takes_given_presets_without_a_start_up(monkeypatch, tmp_path):
    def enable_presets(folder, vdd):
        raise AssertionError("no start-up expected")

    seen = []

    def step_bands(folder, vdd, control, sequence, files, q=vco.Q_NOMINAL, hold=(), presets=None):
        seen.append(presets)
        return {band: (5e9, 5e9, 0.6, 0) for band in sequence}

    monkeypatch.setattr(vco, "enable_presets", enable_presets)
    monkeypatch.setattr(vco, "step_bands", step_bands)
    vco.measure_bands(tmp_path, 1.8, [0, 1], [0.85], presets=SETTLED_PRESETS)
    assert seen == [SETTLED_PRESETS]


def test_step_bands_refuses_a_run_without_presets(tmp_path):
    with pytest.raises(ValueError, match="from a run from enable"):
        vco.step_bands(tmp_path, 1.8, 0.85, [3, 4], {3: "b03.txt", 4: "b04.txt"})
    partial = {key: value for key, value in SETTLED_PRESETS.items() if key != "ctap"}
    with pytest.raises(ValueError, match="from a run from enable"):
        vco.step_bands(tmp_path, 1.8, 0.85, [3, 4], {3: "b03.txt", 4: "b04.txt"}, presets=partial)


def test_vco_table_steps_up_and_keeps_the_order_asked(monkeypatch, tmp_path):
    seen = []

    def measure_bands(folder, vdd, bands, controls, q=vco.Q_NOMINAL, presets=None):
        seen.append((Path(folder), list(bands)))
        freq = np.array([[band_frequency(band) + control for control in controls] for band in bands])
        return freq, np.zeros_like(freq), np.full_like(freq, 0.6), np.zeros(freq.shape, dtype=int)

    monkeypatch.setattr(vco, "measure_bands", measure_bands)
    freq = vco.vco_table(tmp_path, 1.8, [0.35, 1.35], bands=[9, 2, 5], name="lock_band")
    assert seen == [(tmp_path / "lock_band", [2, 5, 9])]
    assert freq.shape == (3, 2)
    assert freq[0, 1] == pytest.approx(band_frequency(9) + 1.35)
    assert freq[1, 0] == pytest.approx(band_frequency(2) + 0.35)


def test_measure_bands_refuses_repeated_bands(tmp_path):
    with pytest.raises(ValueError, match="repeat"):
        vco.measure_bands(tmp_path, 1.8, [3, 3], [0.85])


# start-up runs that end once their rule holds

def test_record_joins_spans_without_repeats():
    record = vco.Record()
    record.add({"time": np.array([0.0, 1.0, 2.0]), "v(x)": np.array([0.0, 1.0, 2.0])})
    waves = record.add({"time": np.array([2.0, 3.0]), "v(x)": np.array([2.0, 3.0])})
    assert list(waves["time"]) == [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(ValueError, match="differ"):
        record.add({"time": np.array([4.0]), "v(y)": np.array([4.0])})


def sliced(record):
    """advance() over a synthetic record: the waves up to the first point past each stop."""
    stops = []

    def advance(stop):
        stops.append(stop)
        t = record["time"]
        end = len(t) if stop is None else int(np.searchsorted(t, stop, side="right")) + 1
        return {name: values[:end] for name, values in record.items()}

    return advance, stops


def test_run_until_ends_once_the_rule_holds():
    # 20 MHz off at the start, 20 ns time constant: settled well before 300 ns
    record = chirp(5.0e9, 20e6, 20e-9, 900e-9)
    advance, stops = sliced(record)
    waves, (seconds, final) = vco.run_until(advance, vco.settled_judge, 200e-9, 20e-9, 900e-9)
    assert stops == [200e-9]
    assert waves["time"][-1] == pytest.approx(200e-9, abs=10e-12)
    # the full record gives the same answer within the rule's own tolerance
    full_seconds, full_final = vco.settling_from_enable(record)
    assert final == pytest.approx(full_final, abs=vco.CREEP_LIMIT)
    assert seconds == pytest.approx(full_seconds, abs=4e-9)


def test_run_until_pauses_while_the_frequency_creeps():
    # 60 ns time constant: the creep check first holds near 300 ns, with the last window still
    # about 0.15 MHz short of the final frequency, inside the rule's 0.2 MHz
    record = chirp(5.0e9, 20e6, 60e-9, 900e-9)
    advance, stops = sliced(record)
    waves, (seconds, final) = vco.run_until(advance, vco.settled_judge, 200e-9, 20e-9, 900e-9)
    assert len(stops) > 2 and stops[-1] is not None and stops[-1] < 400e-9
    assert stops == pytest.approx([200e-9 + 20e-9 * index for index in range(len(stops))])
    full_seconds, full_final = vco.settling_from_enable(record)
    assert final == pytest.approx(full_final, abs=vco.DRIFT_LIMIT)
    assert seconds == pytest.approx(full_seconds, abs=40e-9)


def test_run_until_runs_to_the_ceiling_and_fails_a_run_that_never_settles():
    record = chirp(5.0e9, 20e6, 400e-9, 900e-9)
    advance, stops = sliced(record)
    with pytest.raises(ValueError, match="still moves"):
        vco.run_until(advance, vco.settled_judge, 200e-9, 100e-9, 900e-9)
    assert stops[-1] is None and len(stops) == 8


def test_settled_judge_reads_a_tank_that_never_starts():
    record = chirp(5.0e9, 0.0, 1e-9, 300e-9, swing=0.0)
    assert vco.settled_judge(record, last=False) is None
    assert vco.settled_judge(record, last=True) == (None, None)


def test_swing_judge_ends_once_the_swing_holds():
    # within 10% at 60 ns + 25 ns ln(10) and held for 40 ns by 160 ns; the last two 20 ns windows
    # first agree within 2.5% at 170 ns, and the halves of the last within 0.625% at 175 ns
    record = growing(400e-9, 60e-9, 25e-9)
    advance, stops = sliced(record)
    _, (seconds, final) = vco.run_until(advance, vco.swing_judge, vco.SWING_FLOOR, vco.SWING_PAUSE,
                                        vco.SWING_STOP)
    assert stops == pytest.approx(list(np.arange(80e-9, 176e-9, 5e-9)))
    # the final swing is 1.5% short of the full run's, which moves the time by three blocks
    full = vco.swing_start(record)
    assert seconds == pytest.approx(full[0], abs=5 * vco.SWING_BLOCK)
    assert final == pytest.approx(full[1], rel=vco.SWING_CREEP)


def test_swing_judge_gives_the_last_answer_at_the_ceiling():
    record = growing(400e-9, 50e-9, 30e-9, swing=0.0)
    advance, stops = sliced(record)
    _, (seconds, final) = vco.run_until(advance, vco.swing_judge, vco.SWING_FLOOR, vco.SWING_PAUSE,
                                        vco.SWING_STOP)
    assert seconds is None and final == 0.0
    assert stops[-1] is None


def test_startup_case_reads_zero_for_a_tank_that_never_starts(monkeypatch, tmp_path):
    def startup_run(folder, vdd, band, control, q, judge, floor, pause, ceiling, name="startup", step=None):
        assert (floor, pause, ceiling, step) == (vco.SWING_FLOOR, vco.SWING_PAUSE, vco.SWING_STOP, vco.SWING_STEP)
        waves = growing(ceiling, 50e-9, 30e-9, swing=0.0)
        return waves, judge(waves, True)

    monkeypatch.setattr(vco, "startup_run", startup_run)
    ok, seconds, swing = vco.startup_case(tmp_path, 1.8, 15, 0.35, 10)
    assert ok == 0 and np.isnan(seconds) and swing == 0.0


def test_vco_startup_fails_for_a_tank_that_never_starts(monkeypatch, tmp_path):
    def startup_run(folder, vdd, band, control, q, judge, floor, pause, ceiling, name="startup", step=vco.STEP):
        assert step == vco.STEP
        assert (floor, pause, ceiling) == (vco.STARTUP_FLOOR, vco.STARTUP_PAUSE, vco.STARTUP_CEILING)
        waves = chirp(5.0e9, 0.0, 1e-9, ceiling, swing=0.0)
        return waves, judge(waves, True)

    monkeypatch.setattr(vco, "startup_run", startup_run)
    with pytest.raises(ValueError, match="does not start"):
        vco.vco_startup(tmp_path, 1.8)


def test_step_bands_repeats_an_aborted_run_on_shifted_grids(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    names, leads = [], []

    class Aborting:
        def __init__(self, folder, deck, name, stops=()):
            names.append(name)
            leads.append((Path(folder) / "bands.spice").read_text().split("stop when v(clock) > ")[1].split()[0])

        def __enter__(self):
            return self

        def __exit__(self, *exception):
            return False

    def dwell(run, vdd, sequence, files, shift=0.0, hold=()):
        raise vco.Aborted("ngspice reported 'tran simulation(s) aborted'")

    monkeypatch.setattr(vco, "Paused", Aborting)
    monkeypatch.setattr(vco, "dwell_in_bands", dwell)
    with pytest.raises(vco.Aborted, match="the bands at 0.850 V"):
        vco.step_bands(tmp_path, 1.8, 0.85, [3, 4], {3: "b03.txt", 4: "b04.txt"}, presets=SETTLED_PRESETS)
    assert names == ["bands", "bands_shifted1", "bands_shifted2"]
    assert [float(lead) for lead in leads] == pytest.approx([40e-9, 40.1e-9, 44e-9])


def test_peaks_read_the_crest_between_samples():
    t = np.arange(0, 20e-9, 4e-12) + 1.3e-12
    v = 0.3 * np.sin(2 * np.pi * 5.37e9 * t + 0.4)
    _, heights = vco.peaks(t, v)
    assert np.abs(heights - 0.3).max() < 1e-5
    assert np.abs(v).max() < 0.3 - 1e-8


def test_swing_level_of_a_known_tank():
    waves = tank([5.0e9], [10e-9], swing=0.6)
    assert vco.swing_level(waves) == pytest.approx(0.6, rel=1e-4)


# settled state from enable and the centre tap

def centre_tap_record(ctap, ratio, ref, stop=40e-9, step=4e-12, ripple=0.02, frequency=5.0e9, settle=None):
    """Centre tap with a second-harmonic ripple, its sense divider at ratio and the reference, over a
    running tank. With settle (ctap offset, time constant), the centre tap approaches ctap."""
    t = np.arange(0.0, stop, step)
    level = np.full_like(t, ctap)
    if settle is not None:
        level = ctap + settle[0] * np.exp(-t / settle[1])
    centre = level + ripple * np.sin(4 * np.pi * frequency * t)
    record = tank([frequency], [stop], step=step)
    record.update({"v(xvco.ctap)": centre, "v(xvco.xcore.sense)": ratio * centre,
                   "v(xvco.xcore.ref)": np.full_like(t, ref)})
    return record


def test_centre_tap_error_known_answer():
    # one half of 0.99 V against 0.5 V: the target is 1.0 V, 10 mV above
    ctap, target, error = vco.centre_tap_error(centre_tap_record(0.99, 0.5, 0.5))
    assert ctap == pytest.approx(0.99, abs=1e-4)
    assert target == pytest.approx(1.0, abs=1e-4)
    assert error == pytest.approx(-10e-3, abs=0.2e-3)


def test_centre_tap_error_takes_the_divider_from_the_record():
    # a third of 1.06 V against 0.35 V: target 1.05 V, 10 mV under the centre tap
    _, target, error = vco.centre_tap_error(centre_tap_record(1.06, 1 / 3, 0.35))
    assert target == pytest.approx(1.05, abs=1e-4)
    assert error == pytest.approx(10e-3, abs=0.2e-3)


def test_centre_tap_error_reads_only_the_end():
    # 100 mV low at the start with 5 ns: settled over the last 10 ns of 80 ns
    _, _, error = vco.centre_tap_error(centre_tap_record(1.0, 0.5, 0.5, stop=80e-9, settle=(-0.1, 5e-9)))
    assert error == pytest.approx(0.0, abs=0.2e-3)


def test_centre_tap_error_fails_on_a_missing_or_dead_node():
    record = centre_tap_record(0.99, 0.5, 0.5)
    del record["v(xvco.xcore.sense)"]
    with pytest.raises(ValueError, match="no v\\(xvco.xcore.sense\\)"):
        vco.centre_tap_error(record)
    with pytest.raises(ValueError, match="no centre tap"):
        vco.centre_tap_error(centre_tap_record(0.99, 0.0, 0.5, ripple=0.0))
    garbled = centre_tap_record(0.99, 0.5, 0.5)
    garbled["v(xvco.xcore.ref)"][-1] = np.nan
    with pytest.raises(ValueError, match="no centre tap"):
        vco.centre_tap_error(garbled)


def test_ctap_creep_keeps_its_sign():
    # 20 mV low with 30 ns: after 100 ns the last two 10 ns windows differ by about +0.34 mV
    rising = centre_tap_record(1.0, 0.5, 0.5, stop=100e-9, settle=(-0.02, 30e-9))
    expected = -0.02 * 30e-9 / 10e-9 * (1 - np.exp(-10e-9 / 30e-9)) * (np.exp(-90e-9 / 30e-9) - np.exp(-80e-9 / 30e-9))
    assert vco.ctap_creep(rising) == pytest.approx(expected, rel=0.05)
    falling = centre_tap_record(1.0, 0.5, 0.5, stop=100e-9, settle=(0.02, 30e-9))
    assert vco.ctap_creep(falling) == pytest.approx(-expected, rel=0.05)


def test_state_judge_waits_for_the_centre_tap():
    # the swing holds from the start; the centre tap 0.2 V low with 30 ns moves about 1.7 mV between
    # the last two windows at 120 ns and 0.45 mV at 160 ns
    for stop, answer in ((120e-9, None), (160e-9, True)):
        record = centre_tap_record(1.0, 0.5, 0.5, stop=stop, settle=(-0.2, 30e-9))
        value = vco.state_judge(record, last=False)
        assert (value is None) == (answer is None)
    late = centre_tap_record(1.0, 0.5, 0.5, stop=120e-9, settle=(-0.2, 30e-9))
    seconds, swing = vco.state_judge(late, last=True)
    assert seconds is None and swing == pytest.approx(0.6, rel=0.01)


def test_state_judge_with_frequency_waits_for_the_frequency():
    record = centre_tap_record(1.0, 0.5, 0.5, stop=160e-9)
    moving = chirp(5.0e9, 20e6, 100e-9, 160e-9)
    record.update({"v(tap_p)": moving["v(tap_p)"], "v(tap_n)": moving["v(tap_n)"]})
    assert vco.state_judge(record, last=False) is not None
    assert vco.state_judge(record, last=False, frequency=True) is None


def test_settled_state_fails_when_the_centre_tap_never_holds(monkeypatch, tmp_path):
    def startup_run(folder, vdd, band, control, q, judge, floor, pause, ceiling, name="startup",
                    vectors=(), keep=True):
        assert (floor, pause, ceiling, keep) == (vco.STATE_FLOOR, vco.STATE_PAUSE, vco.STATE_CEILING, False)
        assert "v(xvco.ctap)" in vectors and "v(xvco.xcore.ref)" in vectors
        waves = centre_tap_record(1.0, 0.5, 0.5, stop=ceiling, settle=(-0.5, 200e-9))
        return waves, judge(waves, True)

    monkeypatch.setattr(vco, "startup_run", startup_run)
    with pytest.raises(ValueError, match="do not hold by 400 ns"):
        vco.enable_presets(tmp_path, 1.8)


def test_enable_presets_from_the_settled_end(monkeypatch, tmp_path):
    def startup_run(folder, vdd, band, control, q, judge, floor, pause, ceiling, name="startup",
                    vectors=(), keep=True):
        assert (band, control, q) == (vco.STARTUP_BAND, pytest.approx(0.85), vco.Q_NOMINAL)
        waves = centre_tap_record(0.995, 0.5, 0.5, stop=200e-9)
        for key, node in vco.PRESETS.items():
            if node != "v(xvco.ctap)":
                assert node in vectors
                waves[node] = np.full_like(waves["time"], SETTLED_PRESETS[key])
        return waves, judge(waves, False)

    monkeypatch.setattr(vco, "startup_run", startup_run)
    presets, figures = vco.enable_presets(tmp_path, 1.8)
    assert presets["ctap"] == pytest.approx(0.995, abs=1e-3)
    assert presets["ctl"] == pytest.approx(SETTLED_PRESETS["ctl"])
    assert figures["ctap_error_mv"] == pytest.approx(-5.0, abs=0.2)
    assert figures["state_mhz"] == pytest.approx(5000.0, abs=0.5)


def write_span(path, ctap):
    t = np.arange(0.0, 6e-9, 4e-12)
    rows = ["time v(tap_p) v(tap_n) v(xvco.ctap)"]
    rows += [f"{a:.12e} 1.0 1.0 {ctap + 0.02 * np.sin(2e10 * np.pi * a):.9e}" for a in t]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("levels", [(1.003, 0.993, 0.999), (0.993, 1.003, 0.999)])
def test_table_ctap_offset_picks_the_largest_either_order(tmp_path, levels):
    names = []
    for index, level in enumerate(levels):
        write_span(tmp_path / f"b{index:02d}_c0.txt", level)
        names.append(f"b{index:02d}_c0.txt")
    assert vco.table_ctap_offset(tmp_path, names, 1.0) == pytest.approx(-7e-3, abs=0.1e-3)


def test_table_ctap_offset_fails_on_a_missing_span(tmp_path):
    write_span(tmp_path / "b00_c0.txt", 1.0)
    with pytest.raises(ValueError, match="no judged span"):
        vco.table_ctap_offset(tmp_path, ["b00_c0.txt", "b01_c0.txt"], 1.0)
    (tmp_path / "b02_c0.txt").write_text("time v(tap_p) v(tap_n)\n0 1 1\n1e-9 1 1\n")
    with pytest.raises(ValueError, match="has no centre tap"):
        vco.table_ctap_offset(tmp_path, ["b02_c0.txt"], 1.0)


def test_vco_settled_nodes_from_enable(monkeypatch, tmp_path):
    seen = {}

    def startup_run(folder, vdd, band, control, q, judge, floor, pause, ceiling, name="startup",
                    vectors=(), keep=True):
        seen.update(folder=Path(folder), band=band, control=control, vectors=list(vectors))
        waves = centre_tap_record(0.998, 0.5, 0.5, stop=200e-9, frequency=5.01e9)
        for index, node in enumerate(vco.SLOW_NODES):
            if node != "v(xvco.ctap)":
                waves[node] = np.full_like(waves["time"], 0.1 + 0.01 * index)
        return waves, judge(waves, False)

    monkeypatch.setattr(vco, "startup_run", startup_run)
    nodes, frequency = vco.vco_settled_nodes(tmp_path, 1.8, 6, 0.91)
    assert seen["folder"] == tmp_path / "vco_settled" and (seen["band"], seen["control"]) == (6, 0.91)
    assert set(vco.SLOW_NODES) <= set(seen["vectors"])
    assert nodes["ctap"] == pytest.approx(0.998, abs=1e-3)
    assert nodes["xcore.vgb"] == pytest.approx(0.11)
    assert len(nodes) == len(vco.SLOW_NODES)
    assert frequency == pytest.approx(5.01e9, abs=0.2e6)


def state_run(settle, swing=0.6):
    def startup_run(folder, vdd, band, control, q, judge, floor, pause, ceiling, name="startup",
                    vectors=(), keep=True, step=vco.STEP):
        assert (floor, pause, ceiling) == (vco.SWING_FLOOR, vco.SWING_PAUSE, vco.STATE_CEILING)
        waves = centre_tap_record(1.0, 0.5, 0.5, stop=ceiling, settle=settle)
        if swing == 0.0:
            waves.update(growing(ceiling, 50e-9, 30e-9, swing=0.0))
        for key, node in vco.PRESETS.items():
            waves.setdefault(node, np.full_like(waves["time"], SETTLED_PRESETS[key]))
        return waves, judge(waves, True)

    return startup_run


def test_startup_state_gives_presets_once_the_centre_tap_holds(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "startup_run", state_run((-0.2, 30e-9)))
    ok, seconds, swing, presets, figures = vco.startup_state(tmp_path, 1.8, 0, 1.35, 10)
    assert ok == 1 and swing == pytest.approx(0.6, rel=0.01)
    assert presets["ctap"] == pytest.approx(1.0, abs=1e-3) and presets["vgb"] == pytest.approx(0.605)
    assert figures["ctap_error_mv"] == pytest.approx(0.0, abs=0.2)


def test_startup_state_reads_zero_for_a_tank_that_never_starts(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "startup_run", state_run(None, swing=0.0))
    ok, seconds, swing, presets, figures = vco.startup_state(tmp_path, 1.8, 15, 0.35, 10)
    assert ok == 0 and np.isnan(seconds) and presets is None


def test_startup_state_fails_when_the_centre_tap_never_holds(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "startup_run", state_run((-0.5, 300e-9)))
    with pytest.raises(ValueError, match="centre tap still moves"):
        vco.startup_state(tmp_path, 1.8, 15, 0.35, 10)


def sixteen_bands(controls, centre_kvco=120e6):
    """A table of 16 bands 50 MHz apart, each 150 MHz wide, with the given centre gain."""
    shape = np.array([-75e6, -55e6, -0.5 * KVCO_SPAN * centre_kvco, 0.5 * KVCO_SPAN * centre_kvco, 55e6, 75e6])
    base = np.array([band_frequency(band) for band in range(16)])
    return base[:, None] + shape[None, :]


KVCO_SPAN = 0.1
CONTROLS = [0.35, 0.45, 0.8, 0.9, 1.25, 1.35]


def test_table_plan_keeps_both_window_ends_of_every_band():
    plan = vco.table_plan(CONTROLS)
    assert (0, 0.35, list(range(16))) in plan
    assert (5, 1.35, list(range(16))) in plan
    inner = sorted((index, bands) for index, _, bands in plan if index not in (0, 5))
    assert inner == [(1, [0, 14, 15]), (4, [0, 14, 15])]


def window_ends(freq):
    return {(band, index): (freq[band, index], freq[band, index], 0.6, 0) for band in range(16) for index in (0, 5)}


def test_lock_plan_adds_the_centre_pair_in_the_lock_and_edge_bands():
    freq = sixteen_bands(CONTROLS)
    plan, lock = vco.lock_plan(CONTROLS, window_ends(freq))
    # bands 3 to 9 reach into 4.90 to 5.10 GHz
    assert lock == list(range(3, 10))
    bands = [0] + list(range(3, 10)) + [14, 15]
    assert plan == [(2, 0.8, bands), (3, 0.9, bands)]
    points = vco.judged_points(lock)
    assert (14, 2) not in points and (15, 2) in points and (5, 3) in points and (5, 1) not in points
    assert len(points) == 32 + 8 + 14


def test_lock_plan_takes_band_14_as_a_lock_band_too():
    freq = sixteen_bands(CONTROLS) + 550e6
    plan, lock = vco.lock_plan(CONTROLS, window_ends(freq))
    assert 14 in lock and 0 not in lock
    assert lock == [14, 15] and plan[0][2] == [0, 14, 15]
    assert (14, 2) in vco.judged_points(lock)


def test_lock_plan_fails_when_no_band_reaches_the_span():
    with pytest.raises(ValueError, match="no band"):
        vco.lock_plan(CONTROLS, window_ends(sixteen_bands(CONTROLS) + 2e9))


def test_tuning_figures_read_the_bands_measured_at_the_inner_controls():
    freq = sixteen_bands(CONTROLS)
    freq[5, 2:4] += [-7.5e6, 7.5e6]  # band 5 at twice the gain
    freq[15, 1] = freq[15, 0] + 30e6  # band 15 with 300 MHz/V at the bottom
    lock = vco.lock_bands(freq[:, 0], freq[:, 5])
    for band in range(16):
        if band not in (0, 14, 15):
            freq[band, [1, 4]] = np.nan
            if not lock[band]:
                freq[band, 2:4] = np.nan
    figures = vco.tuning_figures(freq, CONTROLS, np.where(np.isnan(freq), np.nan, 0.6))
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(120.0)
    assert figures["kvco_max_mhz_per_v"] == pytest.approx(270.0)
    assert figures["kvco_low_max_mhz_per_v"] == pytest.approx(300.0)
    assert figures["kvco_low_min_mhz_per_v"] == pytest.approx(200.0)
    assert figures["overlap_min_mhz"] == pytest.approx(100.0)
    assert figures["fmin_ghz"] == pytest.approx((band_frequency(15) - 75e6) / 1e9)
    assert "fcentre_b5_ghz" in figures and "fcentre_b1_ghz" not in figures
    assert figures["swing_min_v"] == pytest.approx(0.6)


def test_tuning_figures_fail_without_a_window_end_or_a_lock_centre():
    freq = sixteen_bands(CONTROLS)
    gap = freq.copy()
    gap[3, 5] = np.nan
    with pytest.raises(ValueError, match="window end"):
        vco.tuning_figures(gap, CONTROLS, np.full_like(freq, 0.6))
    lock = vco.lock_bands(freq[:, 0], freq[:, 5])
    gap = freq.copy()
    gap[int(np.flatnonzero(lock)[0]), 2] = np.nan
    with pytest.raises(ValueError, match="centre points"):
        vco.tuning_figures(gap, CONTROLS, np.full_like(freq, 0.6))


def test_measure_plan_names_runs_and_spans_by_control(monkeypatch, tmp_path):
    calls = []

    def step_bands(folder, vdd, control, sequence, files, q=vco.Q_NOMINAL, hold=(), presets=None):
        calls.append((Path(folder).name, control, list(sequence), dict(files)))
        return {band: (5e9 - band, 5e9 + band, 0.6, 0) for band in sequence}

    monkeypatch.setattr(vco, "step_bands", step_bands)
    plan = [(0, 0.35, [6, 7, 8]), (2, 0.8, [0, 14, 15])]
    measured = vco.measure_plan(tmp_path, 1.8, plan, presets=SETTLED_PRESETS, prefix="lock_")
    assert sorted(call[:3] for call in calls) == [("lock_c0_r0", 0.35, [6, 7]), ("lock_c0_r1", 0.35, [8]),
                                                  ("lock_c2_r0", 0.8, [0]), ("lock_c2_r1", 0.8, [14, 15])]
    assert sorted(measured) == [(0, 2), (6, 0), (7, 0), (8, 0), (14, 2), (15, 2)]
    assert measured[15, 2] == (5e9 - 15, 5e9 + 15, 0.6, 0)
    freq, drift, _, _ = vco.plan_arrays(measured, list(range(16)), 6)
    assert freq[8, 0] == 5e9 + 8 and np.isnan(freq[8, 2]) and drift[15, 2] == 30


def test_measure_plan_refuses_a_point_measured_twice(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "step_bands", lambda folder, vdd, control, sequence, *rest, **named:
                        {band: (5e9, 5e9, 0.6, 0) for band in sequence})
    with pytest.raises(ValueError, match="twice"):
        vco.measure_plan(tmp_path, 1.8, [(1, 0.45, [0]), (1, 0.45, [0, 15])], presets=SETTLED_PRESETS)


def test_startup_state_on_the_coarse_step_gives_no_frequency(monkeypatch, tmp_path):
    steps = []
    fake = state_run((-0.2, 30e-9))

    def startup_run(*arguments, step=vco.STEP, **named):
        steps.append(step)
        return fake(*arguments, step=step, **named)

    monkeypatch.setattr(vco, "startup_run", startup_run)
    _, _, _, _, fine = vco.startup_state(tmp_path, 1.8, 0, 1.35, 10)
    _, _, _, _, coarse = vco.startup_state(tmp_path, 1.8, 0, 1.35, 10, step=vco.SWING_STEP)
    assert steps == [vco.STEP, vco.SWING_STEP]
    assert "state_mhz" in fine and "state_mhz" not in coarse
    assert coarse["ctap_error_mv"] == fine["ctap_error_mv"]


def overshoot_dip_rise(stop, step=4e-12, frequency=5.0e9):
    """A tank that overshoots to 0.483 V at 90 ns, dips to 0.446 V at 105 ns and then rises by about
    0.9 mV a nanosecond towards 0.56 V, as band 15 at ss (note 915)."""
    t = np.arange(0.0, stop, step)
    rise = np.interp(t, [0, 50e-9, 90e-9, 105e-9], [0.0, 0.0, 0.483, 0.446])
    late = 0.56 - 0.114 * np.exp(-(t - 105e-9) / 127e-9)
    amplitude = np.where(t < 105e-9, rise, late)
    vd = amplitude * np.sin(2 * np.pi * frequency * t)
    return {"time": t, "v(tap_p)": 1.0 + vd / 2, "v(tap_n)": 1.0 - vd / 2}


def test_steady_swing_rule_waits_out_the_rise_after_the_dip():
    early = overshoot_dip_rise(130e-9)
    assert vco.swing_start(early)[0] is not None
    assert vco.swing_start(early, steady=True)[0] is None
    assert vco.swing_judge(early, last=False) is None
    advance, stops = sliced(overshoot_dip_rise(400e-9))
    _, (seconds, final) = vco.run_until(advance, vco.swing_judge, vco.SWING_FLOOR, vco.SWING_PAUSE,
                                        vco.SWING_STOP)
    assert stops[-1] is not None and stops[-1] > 200e-9
    assert final > 0.51
