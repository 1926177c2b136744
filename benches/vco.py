#!/usr/bin/env python3
"""VCO bench and the VCO measurements that the model fit uses."""

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from measure import crossings, read_wrdata  # noqa: E402
from parts import children_cpu, workers  # noqa: E402

ROOT = HERE.parent
VCO = ROOT / "circuits" / "vco.spice"
POINT_DECK = HERE / "vco.sp"
STARTUP_DECK = HERE / "vco_startup.sp"
BANDS_DECK = HERE / "vco_bands.sp"

BANDS = 16
TARGET_LOW = 4.90e9
TARGET_HIGH = 5.10e9
WINDOW_LOW = 0.35
WINDOW_TOP_MARGIN = 0.45
KVCO_STEP = 0.1
Q_NOMINAL = 11
Q_STARTUP = 10

STEP = 4e-12
# Runs that read no frequency, only swings and slow nodes, take 25 points a cycle
SWING_STEP = 8e-12
KICK = 20e-3
MIN_AMPLITUDE = 0.1
MIN_EDGES = 10
DRIFT_LIMIT = 0.2e6

# Point runs from an operating point, for vco_settled_nodes. An aborted run is repeated on time
# grids shifted by 0.1 and then 4 ns.
POINT_WINDOW = 3e-9
END_AVERAGE = 2e-9
ABORT_SHIFTS = (0.1e-9, 4e-9)

# Tuning table: one run a control. The tank starts once from the kick and the presets, then dwells in
# each band in turn, and the band bits move along 1 ns raised cosines with the tank running, so the
# slow nodes carry over from band to band. A band is judged on the last two windows of its dwell,
# and one that moves more than the drift limit between them dwells 4 ns longer, 15 times at most.
LEAD_DWELL = 40e-9
BAND_DWELL = 12e-9
BAND_RAMP = 1e-9
EXTEND = 4e-9
EXTEND_TRIES = 15
POLL = 0.1

# A run that reads the swing holds the bands it reads until the swing's envelope moves less than
# HOLD_LIMIT between two judged spans HOLD_GAP apart, HOLD_TRIES times at most. The amplitude
# loop's integrator settles over 50 to 150 ns from the presets, far slower than the frequency.
HOLD_GAP = 20e-9
HOLD_LIMIT = 0.005
HOLD_TRIES = 10

# vco_settled_nodes: the frequency judged on two windows, the nodes averaged over the end
SETTLE_WINDOW = 8e-9
SETTLE_AVERAGE = 5e-9

# Settled-frequency start-up for the fit. At ss and ff the frequency creeps for 200 to
# 300 ns after the tank starts. The run pauses every 20 ns from 200 ns on and ends once the
# rule holds, at 900 ns at most.
STARTUP_BAND = 7
STARTUP_FLOOR = 200e-9
STARTUP_CEILING = 900e-9
STARTUP_PAUSE = 20e-9
CREEP_LIMIT = DRIFT_LIMIT / 4
STARTUP_EDGE = 1e-9
STARTUP_WINDOW = 10

# Tank start-up cases of the benches, judged on the swing every 5 ns up to 400 ns. The kicks last
# 40 ns and the rule needs the swing held for 40 ns, so it cannot hold before 80 ns.
SWING_STOP = 400e-9
SWING_FLOOR = 80e-9
SWING_PAUSE = 5e-9
SWING_BLOCK = 1e-9
SWING_TOLERANCE = 0.1
SWING_FINAL_SPAN = 20e-9
SWING_HOLD = 40e-9
SWING_CREEP = SWING_TOLERANCE / 4
SWING_STEADY = SWING_CREEP / 4

# Settled state from enable: from STATE_FLOOR on every STATE_PAUSE until the swing holds and the
# centre tap moves less than CTAP_CREEP between two CTAP_WINDOW windows, STATE_CEILING at most. The
# common-mode loop settles with about 30 ns after the tank starts.
STATE_FLOOR = 120e-9
STATE_PAUSE = 20e-9
STATE_CEILING = 400e-9
CTAP_WINDOW = 10e-9
CTAP_CREEP = 1e-3

def env(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def window(vdd):
    top = vdd - WINDOW_TOP_MARGIN
    return WINDOW_LOW, 0.5 * (WINDOW_LOW + top), top


def band_levels(band, vdd):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
    return [vdd if band >> bit & 1 else 0.0 for bit in range(4)]


# ngspice runs

def write_setup(folder):
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    (folder / "setup.spice").write_text(
        f'.include "{header}"\n.include "{netlist}"\n.include "{VCO}"\n')


class Aborted(ValueError):
    pass


# ngspice's last step onto a stop time can shrink to one ULP and abort. The run's data is then
# complete up to the stop, so such an abort is taken as the run's end.
LAST_STEP = re.compile(r"timestep too small; time = ([-+0-9.e]+)")
LAST_STEP_TOLERANCE = 1e-6


def check_log(text, name, stops=()):
    """Raises on an ngspice error in a run's log; an abort counts only away from every stop time,
    and a pause that the run asked for is no interruption."""
    at_stop = False
    paused = False
    stopped = False
    for line in text.splitlines():
        lowered = line.lower()
        # The varactor model's cosh overflows while Newton tries wild voltages in an
        # operating point; the solve goes on to converge, so that message alone is kept.
        if "out of range for cosh" in lowered:
            continue
        if "condition met: stop" in lowered:
            stopped = True
            continue
        # A stop that the run asked for is reported as a pause, or in some runs as an iteration
        # limit in the step that the pause cut short; the run resumes from the same state.
        if "pause requested" in lowered or (stopped and "too many iterations without convergence" in lowered):
            paused = True
            stopped = False
            continue
        if lowered.strip():
            stopped = False
        if paused and "simulation interrupted" in lowered:
            paused = False
            continue
        last = LAST_STEP.search(lowered)
        if last:
            moment = float(last[1])
            at_stop = any(abs(moment - stop) <= LAST_STEP_TOLERANCE * stop for stop in stops)
            if not at_stop:
                raise Aborted(f"ngspice reported '{line.strip()}' on {name}")
            continue
        if "aborted" in lowered:
            if at_stop:
                at_stop = False
                continue
            raise Aborted(f"ngspice reported '{line.strip()}' on {name}")
        if lowered.startswith("error") or "simulation interrupted" in lowered or "y/n" in lowered:
            raise ValueError(f"ngspice reported '{line.strip()}' on {name}")


def run_deck(folder, deck, name, stops=()):
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ValueError(f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
    try:
        check_log(text, deck.name, stops)
    except Aborted as error:
        raise Aborted(f"{error}, see {log}") from None
    except ValueError as error:
        raise ValueError(f"{error}, see {log}") from None
    return text


class Paused:
    """One ngspice run in pipe mode, which the bench stops, reads and resumes as it goes."""

    def __init__(self, folder, deck, name, stops=()):
        self.folder, self.name, self.stops = Path(folder), name, stops
        self.log = self.folder / f"{name}.log"
        self.count = 0
        for old in self.folder.glob(f"{name}_pause*.done"):
            old.unlink()
        self.output = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=self.output, stderr=subprocess.STDOUT, text=True)

    def send(self, commands):
        """Sends commands and waits until ngspice has done them."""
        self.count += 1
        marker = self.folder / f"{self.name}_pause{self.count}.done"
        try:
            self.process.stdin.write(commands + f"shell touch {marker.name}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        # In pipe mode a question would take the next command as its answer, so the log is
        # read while ngspice runs.
        polls = 0
        while not marker.exists() and self.process.poll() is None:
            time.sleep(POLL)
            polls += 1
            if polls % 50 == 0:
                self.check()
        self.check()
        if not marker.exists():
            raise ValueError(f"ngspice stopped with {self.process.returncode} on {self.name}, see {self.log}")

    def check(self):
        try:
            check_log(self.log.read_text(errors="replace"), self.name, self.stops)
        except ValueError as error:
            raise type(error)(f"{error}, see {self.log}") from None

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None and self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        elif self.process.poll() is None:
            self.process.kill()
        code = self.process.wait()
        self.output.close()
        if kind is None and code != 0:
            raise ValueError(f"ngspice exited with {code} on {self.name}, see {self.log}")


def span_commands(path, vectors, start):
    """ngspice commands that write the vectors from time `start` on to path, as a wrdata record of
    its own. ngspice names no vector of another plot with a dot in it, so the span is copied in
    the run's plot first."""
    lines = ["let span_last = length(time) - 1",
             f"let span_first = floor(length(time) * (1 - mean(time ge {start:.12e})) + 0.5)",
             "let span_time = time[span_first, span_last]"]
    lines += [f"let span_{index} = {vector}[span_first, span_last]" for index, vector in enumerate(vectors)]
    lines += ["set run_plot = $curplot",
              "setplot new",
              "set span_plot = $curplot",
              "let time = {$run_plot}.span_time"]
    lines += [f"let {vector} = {{$run_plot}}.span_{index}" for index, vector in enumerate(vectors)]
    lines += ["setscale time",
              f"wrdata {path} {' '.join(vectors)}",
              "setplot $run_plot",
              "destroy $span_plot",
              "unlet span_last span_first span_time " + " ".join(f"span_{index}" for index in range(len(vectors)))]
    return "\n".join(lines) + "\n"


def pause_at(stop):
    """The ngspice command that pauses a run at its first time point past stop. ngspice makes a stop
    on time a breakpoint, and the last step onto it can shrink to one ULP and abort, so the decks
    carry the time as the voltage v(clock), and a stop on that sets no breakpoint."""
    return f"stop when v(clock) > {stop:.12e}"


def resume_commands(stop):
    """ngspice commands that run on to the first time point past stop."""
    return f"delete all\n{pause_at(stop)}\nresume\n"


def spice_list(name, values):
    return f"set {name} = ( {' '.join(str(value) for value in values)} )"


# Slow nodes that a point starts from. The varactor bias nodes are left to the
# operating point, which sets them for the point's own control.
PRESETS = {"ctap": "v(xvco.ctap)", "vgb": "v(xvco.xcore.vgb)", "ctl": "v(xvco.xcore.ctl)",
           "ci": "v(xvco.xcore.ci)", "peak": "v(xvco.xcore.peak)"}

SLOW_NODES = ["v(xvco.ctap)", "v(xvco.xcore.vgb)", "v(xvco.xcore.ctl)", "v(xvco.xcore.ci)",
              "v(xvco.xcore.peak)", "v(xvco.xcore.level)", "v(xvco.xcore.comp)", "v(xvco.xcore.ota_d)",
              "v(xvco.xcore.sense)", "v(xvco.xcore.ref)", "v(xvco.xcore.vg)", "v(xvco.xcore.vh)",
              "v(xvco.xvaractor.local)", "v(xvco.xvaractor.bias_low)", "v(xvco.xvaractor.well_low)"]
SLOW_NODES += [f"v(xvco.xvaractor.slice_{side}{slice})" for side in "pn" for slice in range(1, 5)]
SLOW_NODES += [f"v(xvco.xbank.drain_{side}{bit})" for side in "pn" for bit in range(4)]


def point_control(points, vdd):
    """Presets, point lists and the ngspice loop over the points."""
    levels = [band_levels(point["band"], vdd) for point in points]
    lines = [".param " + " ".join(f"preset_{key}=0" for key in PRESETS)]
    lines += [f".ic {node}={{preset_{key}}}" for key, node in PRESETS.items()]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              spice_list("point_names", [point["name"] for point in points])]
    for bit in range(4):
        lines.append(spice_list(f"point_band{bit}", [f"{level[bit]:g}" for level in levels]))
    fields = [("control", ".5f"), ("q", "g"), ("kick", "g"), ("preset", "d"), ("step", "g"),
              ("start", "g"), ("stop", "g"), ("tail", "g"), ("nodes", "d")]
    fields += [(key, ".6f") for key in PRESETS]
    for key, form in fields:
        lines.append(spice_list(f"point_{key}", [format(point[key], form) for point in points]))
    written = " ".join(["v(tap_p)", "v(tap_n)"] + list(PRESETS.values()))
    lines += [f"save v(tap_p) v(tap_n) {' '.join(SLOW_NODES)}",
              "let index = 1"]
    lines += [f"set end_{key} = 0" for key in PRESETS]
    lines += ["foreach name $point_names"]
    lines += [f"  alterparam {key} = $point_{key}[$&index]"
              for key in ("band0", "band1", "band2", "band3", "control")]
    lines += ["  alterparam qcoil = $point_q[$&index]",
              "  alterparam kick = $point_kick[$&index]",
              "  let mode = $point_preset[$&index]",
              "  * preset 1: the last point's end state, 2: given"]
    for key in PRESETS:
        lines += [f"  set carry_{key} = $end_{key}",
                  "  if mode = 2",
                  f"    set carry_{key} = $point_{key}[$&index]",
                  "  end",
                  f"  alterparam preset_{key} = $carry_{key}"]
    lines += ["  reset",
              "  tran $point_step[$&index] $point_stop[$&index] $point_start[$&index] $point_step[$&index]",
              f"  wrdata {{$name}}.txt {written}",
              "  if $point_nodes[$&index] = 1",
              f"    wrdata {{$name}}_nodes.txt {' '.join(SLOW_NODES)}",
              "  end",
              "  let tail = $point_stop[$&index] - $point_tail[$&index]"]
    for key, node in PRESETS.items():
        lines += [f"  meas tran end_{key} avg {node} from=$&tail to=$point_stop[$&index]",
                  f"  set end_{key} = \"$&end_{key}\""]
    lines += ["  setplot const",
              "  destroy all",
              "  let index = index + 1",
              "end",
              "quit",
              ".endc"]
    return "\n".join(lines) + "\n"


def run_points(folder, vdd, points, name="points"):
    """Runs the tuning deck over points (dicts) in order; returns {point name: waves}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_setup(folder)
    (folder / "points.spice").write_text(point_control(points, vdd))
    for point in points:
        (folder / f"{point['name']}.txt").unlink(missing_ok=True)
    try:
        run_deck(folder, POINT_DECK, name, [point["stop"] for point in points])
    except Aborted:
        # An abort away from a stop time voids the whole run, which is repeated on time
        # grids shifted by 0.1 and then 4 ns.
        for attempt, shift in enumerate(ABORT_SHIFTS):
            shifted = [dict(point, start=point["start"] + shift, stop=point["stop"] + shift)
                       for point in points]
            (folder / "points.spice").write_text(point_control(shifted, vdd))
            for point in points:
                (folder / f"{point['name']}.txt").unlink(missing_ok=True)
            try:
                run_deck(folder, POINT_DECK, f"{name}_shifted{attempt + 1}",
                         [point["stop"] for point in shifted])
                break
            except Aborted:
                if attempt == len(ABORT_SHIFTS) - 1:
                    raise
    return {point["name"]: read_wrdata(folder / f"{point['name']}.txt") for point in points}


def rough_presets(vdd):
    """Slow-node values near the settled ones at any corner, for the first point of a run."""
    return {"ctap": 1.0, "vgb": 0.6, "ctl": vdd - 0.8, "ci": vdd - 0.8, "peak": 0.42 * vdd}


def end_state(waves):
    return {key: end_average(waves, node, END_AVERAGE) for key, node in PRESETS.items()}


def make_point(name, band, control, preset, stop, q=Q_NOMINAL, values=None, window=POINT_WINDOW):
    values = values or {key: 0.0 for key in PRESETS}
    return {"name": name, "band": band, "control": control, "q": q, "kick": KICK,
            "preset": preset, **values, "step": STEP,
            "start": stop - 2 * window, "stop": stop, "tail": END_AVERAGE,
            "nodes": 0}


# measurements

def differential(waves):
    return waves["time"], waves["v(tap_p)"] - waves["v(tap_n)"]


def early_late(waves, label):
    """Frequency over the first and second half of the record, and the swing."""
    t, vd = differential(waves)
    edges = crossings(t, vd, 0.0)
    middle = 0.5 * (t[0] + t[-1])
    early = edges[edges < middle]
    late = edges[edges >= middle]
    swing = float(np.abs(vd[t >= middle]).max())
    if len(early) < MIN_EDGES or len(late) < MIN_EDGES or swing < MIN_AMPLITUDE:
        raise ValueError(f"{label} does not oscillate ({len(early)} and {len(late)} edges, "
                         f"{swing:.3f} V swing)")
    f_early = (len(early) - 1) / (early[-1] - early[0])
    f_late = (len(late) - 1) / (late[-1] - late[0])
    return f_early, f_late, swing


def end_average(waves, node, span):
    t = waves["time"]
    return float(waves[node][t >= t[-1] - span].mean())


# tuning table

def bands_control(vdd, control, first, presets, q, stop, ceiling):
    """Parameters, presets and the start of a stepped run, up to its first pause."""
    levels = band_levels(first, vdd)
    values = {"control": f"{control:.5f}", "qcoil": f"{q:g}", "kick": f"{KICK:g}", "ramp": f"{BAND_RAMP:g}"}
    values.update({f"band{bit}": f"{levels[bit]:g}" for bit in range(4)})
    lines = [".param " + " ".join(f"{key}={value}" for key, value in values.items())]
    lines += [f".ic {node}={presets[key]:.6f}" for key, node in PRESETS.items()]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save v(tap_p) v(tap_n) {' '.join(PRESETS.values())} v(clock)",
              pause_at(stop),
              f"tran {STEP:g} {ceiling:.12e} 0 {STEP:g}",
              ".endc"]
    return "\n".join(lines) + "\n"


def step_commands(vdd, before, after, at):
    """ngspice commands that move the band bits from band `before` to band `after`, starting at `at`."""
    old, new = band_levels(before, vdd), band_levels(after, vdd)
    lines = [f"alter vfrom{bit} dc = {old[bit]:g}" for bit in range(4)]
    lines += [f"alter vto{bit} dc = {new[bit]:g}" for bit in range(4)]
    lines.append(f"alter vstep_at dc = {at:.12e}")
    return "\n".join(lines) + "\n"


def run_ceiling(count, shift=0.0, held=0):
    """The stepped run's stop time, past the longest dwell that its bands can take; held of them
    also hold their swing."""
    return (LEAD_DWELL + shift + count * BAND_DWELL + count * EXTEND_TRIES * EXTEND + held * HOLD_TRIES * HOLD_GAP
            + 10e-9)


def peaks(t, v):
    """Times and heights of the positive local maxima of v, each the vertex of the parabola
    through its three points."""
    inner = np.flatnonzero((v[1:-1] > v[:-2]) & (v[1:-1] >= v[2:])) + 1
    inner = inner[v[inner] > 0]
    t0, t1, t2 = t[inner - 1], t[inner], t[inner + 1]
    y0, y1, y2 = v[inner - 1], v[inner], v[inner + 1]
    d0 = (y1 - y0) / (t1 - t0)
    d1 = (y2 - y1) / (t2 - t1)
    curve = (d1 - d0) / (t2 - t0)
    # vertex of y0 + d0 (t - t0) + curve (t - t0)(t - t1)
    with np.errstate(divide="ignore", invalid="ignore"):
        at = np.where(curve < 0, 0.5 * (t0 + t1) - d0 / (2 * curve), t1)
    at = np.clip(at, t0, t2)
    height = y0 + d0 * (at - t0) + curve * (at - t0) * (at - t1)
    return at, np.maximum(height, y1)


def swing_level(waves):
    """Mean of the tap swing's interpolated peaks, both polarities, over the record."""
    t, vd = differential(waves)
    heights = np.concatenate([peaks(t, vd)[1], peaks(t, -vd)[1]])
    if len(heights) == 0:
        raise ValueError("no swing in the record")
    return float(heights.mean())


def dwell_in_bands(run, vdd, sequence, files, shift=0.0, hold=()):
    """Drives a stepped run through the bands of sequence: for each band, its early and late
    frequencies, its swing and the dwell's extensions. files[band] is where its judged span goes.
    A band in hold also dwells until its swing holds (HOLD_GAP)."""
    judged = 2 * POINT_WINDOW
    vectors = ["v(tap_p)", "v(tap_n)"] + list(PRESETS.values())
    results = {}
    commands = ""
    stop = LEAD_DWELL + shift
    for position, band in enumerate(sequence):
        label = f"band {band}"
        for tries in range(EXTEND_TRIES + 1):
            run.send(commands + span_commands(files[band], vectors, stop - judged))
            waves = read_wrdata(run.folder / files[band])
            f_early, f_late, swing = early_late(waves, label)
            reached = float(waves["time"][-1])
            if abs(f_late - f_early) <= DRIFT_LIMIT:
                break
            if tries == EXTEND_TRIES:
                raise ValueError(f"{label} still moves {(f_late - f_early) / 1e6:.3f} MHz between its early and "
                                 f"late windows after {EXTEND_TRIES} longer dwells")
            stop = reached + EXTEND
            commands = resume_commands(stop)
        if band in hold:
            level = swing_level(waves)
            for holds in range(1, HOLD_TRIES + 1):
                stop = reached + HOLD_GAP
                run.send(resume_commands(stop) + span_commands(files[band], vectors, stop - judged))
                waves = read_wrdata(run.folder / files[band])
                f_early, f_late, swing = early_late(waves, label)
                reached = float(waves["time"][-1])
                previous, level = level, swing_level(waves)
                if abs(level - previous) <= HOLD_LIMIT * level and abs(f_late - f_early) <= DRIFT_LIMIT:
                    break
                if holds == HOLD_TRIES:
                    raise ValueError(f"{label}: the swing still moves {1e3 * (level - previous):.2f} mV in "
                                     f"{HOLD_GAP * 1e9:.0f} ns after {HOLD_TRIES} longer dwells")
            tries += holds
        results[band] = (f_early, f_late, swing, tries)
        if position + 1 < len(sequence):
            stop = reached + BAND_DWELL
            commands = step_commands(vdd, band, sequence[position + 1], reached) + resume_commands(stop)
    return results


def step_bands(folder, vdd, control, sequence, files, q=Q_NOMINAL, hold=(), presets=None):
    """One stepped run at one control through the bands of sequence, in its own folder, from the
    slow nodes' presets (enable_presets); an aborted run is repeated on a grid shifted by 0.1 and
    then 4 ns."""
    if presets is None or set(presets) != set(PRESETS):
        raise ValueError(f"a stepped run needs presets of {', '.join(PRESETS)} from a run from enable")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_setup(folder)
    label = f"the bands at {control:.3f} V"
    for attempt, shift in enumerate((0.0,) + ABORT_SHIFTS):
        ceiling = run_ceiling(len(sequence), shift, len(set(hold) & set(sequence)))
        (folder / "bands.spice").write_text(bands_control(vdd, control, sequence[0], presets, q,
                                                          LEAD_DWELL + shift, ceiling))
        for band in sequence:
            (folder / files[band]).unlink(missing_ok=True)
        name = "bands" if attempt == 0 else f"bands_shifted{attempt}"
        try:
            with Paused(folder, BANDS_DECK, name, [ceiling]) as run:
                return dwell_in_bands(run, vdd, sequence, files, shift, hold)
        except Aborted as error:
            if attempt == len(ABORT_SHIFTS):
                raise Aborted(f"{label}: {error}") from None
        except ValueError as error:
            raise ValueError(f"{label}: {error}") from None


def stepped_runs(sequence):
    """The sequence cut into runs wherever a step would release the bank's unit of 4 or 8, or would
    skip a band. A released unit's drains recharge through their feed resistors, about 12 ns for the
    unit of 4, and the step from band 7 to 8 moves the most charge between the taps and the bank, so
    each run starts its first band afresh instead. A skip such as band 6 to 14 moves the centre tap
    by up to 30 mV at ss, more than a band's dwell lets it recover (note 945)."""
    runs = [[sequence[0]]]
    for before, after in zip(sequence, sequence[1:]):
        if before & ~after & 0b1100 or abs(after - before) != 1:
            runs.append([])
        runs[-1].append(after)
    return runs


def measure_plan(folder, vdd, plan, q=Q_NOMINAL, hold=(), presets=None, prefix=""):
    """Stepped runs of a plan of (control index, control, bands), each entry's bands in the order given
    and cut as stepped_runs cuts them: {(band, control index): (early and late frequency, swing,
    extensions)}. Band NN's judged span at control K is left in folder/bNN_cK.txt, and the runs of
    control K in folder/{prefix}cK_rN."""
    folder = Path(folder)
    jobs = []
    for index, control, bands in plan:
        bands = list(bands)
        if len(set(bands)) != len(bands):
            raise ValueError(f"bands {bands} repeat")
        for band in bands:
            band_levels(band, 1.0)
        parts = sum(1 for job in jobs if job[0] == index)
        jobs += [(index, control, parts + part, sequence) for part, sequence in enumerate(stepped_runs(bands))]
    if presets is None:
        presets, _ = enable_presets(folder / "preset", vdd)

    def run(job):
        index, control, part, sequence = job
        files = {band: f"../b{band:02d}_c{index}.txt" for band in sequence}
        return index, step_bands(folder / f"{prefix}c{index}_r{part}", vdd, control, sequence, files, q, hold,
                                 presets)

    with ThreadPoolExecutor(max_workers=workers(len(jobs))) as pool:
        results = list(pool.map(run, jobs))
    measured = {}
    for index, result in results:
        for band, values in result.items():
            if (band, index) in measured:
                raise ValueError(f"band {band} is measured twice at control {index}")
            measured[band, index] = values
    return measured


def measure_bands(folder, vdd, bands, controls, q=Q_NOMINAL, hold=(), presets=None):
    """Frequency (Hz), early-late drift (Hz), swing (V) and the dwell's extensions of every band at
    every control, in stepped runs through the bands in the order given (measure_plan). Without
    presets, a start-up from enable in folder/preset gives them first."""
    bands, controls = list(bands), list(controls)
    plan = [(index, control, bands) for index, control in enumerate(controls)]
    measured = measure_plan(folder, vdd, plan, q, hold, presets)
    return plan_arrays(measured, bands, len(controls))


def plan_arrays(measured, bands, count):
    """measure_plan's results as arrays of frequency, drift, swing and extensions, rows in the order
    of bands and a column for each of count controls; a point not measured reads NaN (0 extensions)."""
    freq = np.full((len(bands), count), np.nan)
    drift = np.full_like(freq, np.nan)
    swing = np.full_like(freq, np.nan)
    extensions = np.zeros(freq.shape, dtype=int)
    for (band, index), (f_early, f_late, amplitude, tries) in measured.items():
        row = bands.index(band)
        freq[row, index] = f_late
        drift[row, index] = f_late - f_early
        swing[row, index] = amplitude
        extensions[row, index] = tries
    return freq, drift, swing, extensions


def vco_table(folder, vdd, controls, bands=range(BANDS), name="vco_table", presets=None):
    """VCO frequency (Hz, at the taps) of each band at each control voltage, rows in the order of
    bands. The runs step up through the bands, so that no step releases the bank's unit of 8 and
    only the step from band 7 to 8, where the runs are cut, would release the unit of 4. Without
    presets (enable_presets), the table takes its own from a start-up from enable."""
    bands = list(bands)
    sequence = sorted(bands)
    freq, _, _, _ = measure_bands(Path(folder) / name, vdd, sequence, controls, presets=presets)
    return freq[[sequence.index(band) for band in bands]]


# settled state for a preset of the whole loop

def vco_settled_nodes(folder, vdd, band, vctrl):
    """Settled voltages of the slow nodes inside the vco instance and the settled frequency, at the
    end of a start-up from enable that runs until the swing, the centre tap and the frequency hold."""
    folder = Path(folder) / "vco_settled"
    waves = settled_state(folder, vdd, band, vctrl, Q_NOMINAL, SLOW_NODES, frequency=True)
    _, f_late, _ = early_late(end_span(waves, 2 * SETTLE_WINDOW), f"band {band} at {vctrl:.3f} V")
    nodes = {}
    for column in waves:
        if column in SLOW_NODES:
            nodes[column[len("v(xvco."):-1]] = end_average(waves, column, SETTLE_AVERAGE)
    if "ctap" not in nodes or "xcore.vgb" not in nodes:
        raise ValueError(f"settled nodes missing from {folder}")
    return nodes, f_late


# start-up from enable

class Record:
    """Waveforms of a paused run, put together from the spans written at its pauses."""

    def __init__(self):
        self.waves = None

    def add(self, span):
        if self.waves is None:
            self.waves = span
            return self.waves
        if sorted(span) != sorted(self.waves):
            raise ValueError(f"span vectors {sorted(span)} differ from the record's {sorted(self.waves)}")
        later = span["time"] > self.waves["time"][-1]
        self.waves = {name: np.concatenate([values, span[name][later]]) for name, values in self.waves.items()}
        return self.waves


def run_until(advance, judge, floor, pause, ceiling):
    """Runs to floor, then on by pause at a time, until judge(waves, last) gives a value other than
    None; the last step runs to the ceiling. advance(stop) runs to the first time point past stop
    (to the end for None) and gives the waves so far. Returns (waves, value)."""
    stop = floor
    while True:
        last = stop >= ceiling
        waves = advance(None if last else stop)
        value = judge(waves, last)
        if value is not None or last:
            return waves, value
        stop = min(stop + pause, ceiling)


def enable_run(folder, deck, name, vectors, judge, floor, pause, ceiling, finish=""):
    """A deck from enable in pipe mode, which its include stops first at floor (or runs to the
    ceiling), judged on vectors at every pause: (waves of vectors so far, judge's value). The
    commands of finish run before ngspice quits."""
    folder = Path(folder)
    part = f"{name}_span.txt"
    record = Record()
    started = [False]

    with Paused(folder, deck, name, [ceiling]) as run:
        def advance(stop):
            start = record.waves["time"][-1] if record.waves is not None else 0.0
            commands = ""
            if started[0]:
                commands = resume_commands(stop) if stop is not None else "delete all\nresume\n"
            run.send(commands + span_commands(part, vectors, start))
            started[0] = True
            return record.add(read_wrdata(folder / part))

        waves, value = run_until(advance, judge, floor, pause, ceiling)
        if finish:
            run.send(finish)
    (folder / part).unlink(missing_ok=True)
    return waves, value


STARTUP_VECTORS = ["v(tap_p)", "v(tap_n)", "v(xvco.ctap)", "v(ib_vco)"]


def startup_run(folder, vdd, band, control, q, judge, floor, pause, ceiling, name="startup",
                vectors=STARTUP_VECTORS, keep=True, step=STEP):
    """Start-up deck from enable at one band and control until judge holds: (waves, value). With
    keep, the whole record is left in startup.txt."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_setup(folder)
    levels = band_levels(band, vdd)
    vectors = list(vectors)
    lines = [".param " + " ".join(f"band{bit}={levels[bit]:g}" for bit in range(4))
             + f" control={control:.5f} qcoil={q:g}",
             ".control",
             f"set startup_step = {step:g}",
             f"set startup_stop = {ceiling:.12e}",
             f"set startup_vectors = ( {' '.join(vectors)} )"]
    if floor < ceiling:
        lines.append(pause_at(floor))
    (folder / "startup.spice").write_text("\n".join(lines + [".endc"]) + "\n")
    (folder / "startup.txt").unlink(missing_ok=True)
    return enable_run(folder, STARTUP_DECK, name, vectors, judge, floor, pause, ceiling,
                      "wrdata startup.txt $startup_vectors\n" if keep else "")


class Unsettled(ValueError):
    pass


def settling_from_enable(waves, edge=STARTUP_EDGE, cycles=STARTUP_WINDOW, tolerance=DRIFT_LIMIT,
                         final_span=20e-9):
    """Time from the enable edge until the running frequency stays within tolerance of its final value."""
    t, vd = differential(waves)
    swing = np.abs(vd[t >= t[-1] - final_span]).max()
    if swing < MIN_AMPLITUDE:
        raise ValueError(f"the tank does not start ({swing:.3f} V swing at the end)")
    edges = crossings(t, vd, 0.0)
    final_edges = edges[edges >= t[-1] - final_span]
    if len(final_edges) < MIN_EDGES:
        raise ValueError(f"too few edges at the end of the start-up run: {len(final_edges)}")
    final = (len(final_edges) - 1) / (final_edges[-1] - final_edges[0])

    # A creep of about 100 ns can stay inside the tolerance over the last window and
    # still carry the frequency past it later, so the window before must agree closely.
    before = edges[(edges >= t[-1] - 2 * final_span) & (edges < t[-1] - final_span)]
    if len(before) < MIN_EDGES:
        raise ValueError(f"too few edges before the end of the start-up run: {len(before)}")
    creep = final - (len(before) - 1) / (before[-1] - before[0])
    if abs(creep) > CREEP_LIMIT:
        raise Unsettled(f"frequency still moves {creep / 1e6:.3f} MHz between the last two "
                        f"{final_span * 1e9:.0f} ns windows of the start-up run")

    running = cycles / (edges[cycles:] - edges[:-cycles])
    outside = np.flatnonzero(np.abs(running - final) > tolerance)
    if len(outside) == 0:
        return float(edges[cycles] - edge), final
    last = outside[-1]
    if edges[last + cycles] >= t[-1] - final_span:
        raise Unsettled(f"frequency still moves more than {tolerance / 1e6:g} MHz "
                        f"within the last {final_span * 1e9:.0f} ns of the start-up run")
    return float(edges[last + 1 + cycles] - edge), final


def final_swing(waves, span=20e-9):
    t, vd = differential(waves)
    return float(np.abs(vd[t >= t[-1] - span]).max())


def settled_judge(waves, last):
    """The start-up rule on the record so far: (seconds, final frequency) once it holds, (None, None)
    for a tank that has not started by the end, None to run on."""
    if final_swing(waves) < MIN_AMPLITUDE:
        return (None, None) if last else None
    try:
        return settling_from_enable(waves)
    except ValueError:
        if last:
            raise
        return None


def settled_startup(folder, vdd, band, control, q, name="startup"):
    """Start-up run from enable that ends once the frequency has settled, at the ceiling at the
    latest: (waves, seconds, final frequency), seconds None if it never starts."""
    waves, (seconds, final) = startup_run(folder, vdd, band, control, q, settled_judge, STARTUP_FLOOR,
                                          STARTUP_PAUSE, STARTUP_CEILING, name)
    return waves, seconds, final


def vco_startup(folder, vdd, band=STARTUP_BAND, control=None, q=Q_NOMINAL):
    """Seconds from enable (bias cell with it) to the settled VCO frequency."""
    if control is None:
        control = window(vdd)[1]
    waves, seconds, _ = settled_startup(Path(folder) / "vco_startup", vdd, band, control, q)
    if seconds is None:
        raise ValueError(f"band {band} at {control:.3f} V does not start ({final_swing(waves):.3f} V swing)")
    return seconds


def swing_blocks(waves, block=SWING_BLOCK):
    """Largest tap swing in each block of the record: (block start times, swings)."""
    t, vd = differential(waves)
    index = np.floor((t - t[0]) / block).astype(int)
    starts = np.flatnonzero(np.diff(index, prepend=-1))
    return t[starts], np.maximum.reduceat(np.abs(vd), starts)


def swing_start(waves, edge=STARTUP_EDGE, tolerance=SWING_TOLERANCE, final_span=SWING_FINAL_SPAN,
                hold=SWING_HOLD, steady=False):
    """Seconds from the enable edge until the swing stays within tolerance of its final
    level, and that level; None for the seconds if the tank has not got there by the end
    or its swing still grows between the last two windows, or with steady between the two halves
    of the last."""
    starts, swings = swing_blocks(waves)
    end = waves["time"][-1]
    whole = starts + SWING_BLOCK <= end + 1e-15
    starts, swings = starts[whole], swings[whole]
    final = float(swings[starts >= end - final_span].mean())
    if final < MIN_AMPLITUDE:
        return None, final
    before = float(swings[(starts >= end - 2 * final_span) & (starts < end - final_span)].mean())
    if abs(final - before) > SWING_CREEP * final:
        return None, final

    # The window before can hold both the first overshoot and the dip after it, and match a final
    # span in which the swing still rises (note 915).
    if steady:
        middle = end - final_span / 2
        first = swings[(starts >= end - final_span) & (starts < middle)]
        second = swings[starts >= middle]
        if len(first) == 0 or len(second) == 0 or abs(second.mean() - first.mean()) > SWING_STEADY * final:
            return None, final

    # The last block outside the band sets the time, and the swing must then hold for
    # a while, so that a tank still growing at the end of the run does not pass.
    outside = np.flatnonzero(np.abs(swings - final) > tolerance * final)
    if len(outside) == 0:
        return float(starts[0] - edge), final
    if outside[-1] + 1 >= len(starts):
        return None, final
    reached = starts[outside[-1] + 1]
    if reached > end - hold:
        return None, final
    return float(reached - edge), final


def swing_judge(waves, last):
    """The swing rule on the record so far, with the steady final span: (seconds, final swing) once it
    holds or at the end, None to run on."""
    seconds, final = swing_start(waves, steady=True)
    return (seconds, final) if seconds is not None or last else None


def startup_case(folder, vdd, band, control, q, stop=SWING_STOP, step=SWING_STEP):
    """Tank start from enable at one band and control: (ok, seconds, final swing)."""
    _, (seconds, final) = startup_run(folder, vdd, band, control, q, swing_judge, SWING_FLOOR, SWING_PAUSE, stop,
                                      f"startup_b{band:02d}", step=step)
    if seconds is None:
        return 0, float("nan"), final
    return 1, seconds, final


# settled state from enable, the source of every preset

STATE_VECTORS = ["v(tap_p)", "v(tap_n)", "v(xvco.xcore.sense)", "v(xvco.xcore.ref)"]


def end_span(waves, span):
    t = waves["time"]
    chosen = t >= t[-1] - span
    return {name: values[chosen] for name, values in waves.items()}


def ctap_creep(waves, window=CTAP_WINDOW):
    """Centre tap's move between the last two windows of the record (V)."""
    t, ctap = waves["time"], waves["v(xvco.ctap)"]
    last = ctap[t >= t[-1] - window]
    before = ctap[(t >= t[-1] - 2 * window) & (t < t[-1] - window)]
    if len(last) == 0 or len(before) == 0:
        raise ValueError(f"the record is shorter than two {window * 1e9:.0f} ns windows")
    return float(last.mean() - before.mean())


def state_judge(waves, last, frequency=False, steady=False):
    """The settled-state rule on the record so far: (seconds to the swing, final swing) once the swing
    holds (swing_start, with steady or not) and the centre tap moves less than CTAP_CREEP between its last two windows,
    and with frequency once the frequency too moves less than the drift limit between its last two
    SETTLE_WINDOW windows; (None, final swing) at the ceiling; None to run on."""
    seconds, final = swing_start(waves, steady=steady)
    held = seconds is not None and abs(ctap_creep(waves)) <= CTAP_CREEP
    if held and frequency:
        f_early, f_late, _ = early_late(end_span(waves, 2 * SETTLE_WINDOW), "the settled state")
        held = abs(f_late - f_early) <= DRIFT_LIMIT
    if held:
        return seconds, final
    return (None, final) if last else None


def centre_tap_error(waves, span=CTAP_WINDOW):
    """Centre tap, its target and the error (V) over the record's last span. The target is the centre
    tap at which the sense divider meets the reference: the reference times the centre tap over the
    sense node, each averaged over the span."""
    needed = ("v(xvco.ctap)", "v(xvco.xcore.sense)", "v(xvco.xcore.ref)")
    missing = [name for name in needed if name not in waves]
    if missing:
        raise ValueError(f"the record has no {', '.join(missing)}")
    t = waves["time"]
    chosen = t >= t[-1] - span
    ctap, sense, ref = (float(waves[name][chosen].mean()) for name in needed)
    if not np.isfinite([ctap, sense, ref]).all() or not sense > 0.05 * ctap > 0:
        raise ValueError(f"no centre tap to judge: ctap {ctap:.4f} V, sense {sense:.4f} V, ref {ref:.4f} V")
    target = ref * ctap / sense
    return ctap, target, ctap - target


def settled_state(folder, vdd, band=STARTUP_BAND, control=None, q=Q_NOMINAL, nodes=PRESETS.values(),
                  frequency=False):
    """Start-up from enable that runs until state_judge holds: the record of the taps, the centre
    tap's sense and reference nodes and nodes. Fails if it does not hold by STATE_CEILING."""
    if control is None:
        control = window(vdd)[1]
    vectors = STATE_VECTORS + [node for node in nodes if node not in STATE_VECTORS]
    if "v(xvco.ctap)" not in vectors:
        vectors.append("v(xvco.ctap)")

    def judge(waves, last):
        return state_judge(waves, last, frequency)

    waves, (seconds, swing) = startup_run(folder, vdd, band, control, q, judge, STATE_FLOOR, STATE_PAUSE,
                                          STATE_CEILING, "state", vectors=vectors, keep=False)
    if seconds is None:
        raise ValueError(f"band {band} at {control:.3f} V from enable: the swing ({swing:.3f} V) and the centre "
                         f"tap ({1e3 * ctap_creep(waves):+.2f} mV in {CTAP_WINDOW * 1e9:.0f} ns) do not hold "
                         f"by {STATE_CEILING * 1e9:.0f} ns")
    return waves


def state_figures(waves, label, frequency=True):
    """Presets of the slow nodes from the settled end of a start-up record, and its figures: centre
    tap, its target and error, swing at the end, the run's length and, with frequency, the frequency
    at the end. A run on SWING_STEP reads its frequency too low, so it gives none."""
    ctap, target, error = centre_tap_error(waves)
    _, late, _ = early_late(end_span(waves, SWING_FINAL_SPAN), label)
    figures = {"ctap_v": ctap, "ctap_target_v": target, "ctap_error_mv": 1e3 * error}
    if frequency:
        figures["state_mhz"] = late / 1e6
    figures.update({"state_swing_v": final_swing(waves), "state_ns": float(waves["time"][-1]) * 1e9})
    return end_state(waves), figures


def enable_presets(folder, vdd, band=STARTUP_BAND, control=None, q=Q_NOMINAL):
    """Presets from the settled end of a start-up from enable in folder, and its figures
    (state_figures)."""
    waves = settled_state(folder, vdd, band, control, q)
    return state_figures(waves, f"band {band} from enable")


def startup_state(folder, vdd, band, control, q, step=STEP):
    """Tank start from enable at one band and control, as startup_case, that runs on until the centre
    tap holds too: (ok, seconds, final swing, presets, figures), the presets and figures those of
    state_figures. A tank that starts but whose centre tap does not hold by the ceiling fails."""
    vectors = STATE_VECTORS + [node for node in PRESETS.values() if node not in STATE_VECTORS]

    def judge(waves, last):
        return state_judge(waves, last, steady=True)

    waves, (seconds, final) = startup_run(folder, vdd, band, control, q, judge, SWING_FLOOR,
                                          SWING_PAUSE, STATE_CEILING, f"startup_b{band:02d}", vectors=vectors,
                                          keep=False, step=step)
    if seconds is None:
        seconds, final = swing_start(waves)
        if seconds is None:
            return 0, float("nan"), final, None, {}
        raise ValueError(f"band {band} at {control:.3f} V from enable: the swing does not hold steady or the "
                         f"centre tap still moves ({1e3 * ctap_creep(waves):+.2f} mV in {CTAP_WINDOW * 1e9:.0f} "
                         f"ns) at {STATE_CEILING * 1e9:.0f} ns")
    presets, figures = state_figures(waves, f"band {band} from enable", frequency=step <= STEP)
    return 1, seconds, final, presets, figures


def table_ctap_offset(folder, files, ctap):
    """Largest offset (V, signed) of the centre tap's mean over each judged span in files from ctap."""
    worst = 0.0
    for name in files:
        path = Path(folder) / name
        if not path.exists():
            raise ValueError(f"no judged span {path}")
        waves = read_wrdata(path)
        if "v(xvco.ctap)" not in waves or len(waves["time"]) == 0:
            raise ValueError(f"{path} has no centre tap")
        offset = float(waves["v(xvco.ctap)"].mean()) - ctap
        if not np.isfinite(offset):
            raise ValueError(f"{path} gives no centre tap")
        if abs(offset) > abs(worst):
            worst = offset
    return worst


# bench

def lock_bands(low, top):
    """Bands whose span between the window ends reaches into 4.90 to 5.10 GHz."""
    return (top >= TARGET_LOW) & (low <= TARGET_HIGH)


def tuning_figures(freq, controls, swing):
    """Range, overlap, gain and reach of a table of bands (rows) at the six controls. Every band needs
    both window ends; an inner point may be NaN, and the figures that read it take the bands that
    have it."""
    low, above_low, below, above, below_top, top = (freq[:, i] for i in range(6))
    if not np.isfinite(low).all() or not np.isfinite(top).all():
        raise ValueError("a band lacks a window end")
    step = controls[1] - controls[0]
    centre_f = 0.5 * (below + above)
    kvco = (above - below) / (controls[3] - controls[2])
    kvco_low = (above_low - low) / step
    kvco_top = (top - below_top) / (controls[5] - controls[4])
    overlap = top[1:] - low[:-1]
    lock = lock_bands(low, top)
    if not lock.any():
        raise ValueError("no band reaches the 4.90 to 5.10 GHz span")
    if not np.isfinite(centre_f[lock]).all():
        raise ValueError("a band that reaches 4.90 to 5.10 GHz lacks its centre points")
    steps = centre_f[:-1] - centre_f[1:]
    for name, values in (("centre gain", kvco), ("gain at the bottom", kvco_low), ("gain at the top", kvco_top)):
        if not np.isfinite(values).any():
            raise ValueError(f"no band has its {name}")

    figures = {
        "fmin_ghz": np.nanmin(freq) / 1e9,
        "fmax_ghz": np.nanmax(freq) / 1e9,
        "fmin_band": int(np.argmin(low)),
        "overlap_min_mhz": overlap.min() / 1e6,
        "reach_up_mhz": np.nanmin(top - centre_f) / 1e6,
        "reach_down_mhz": np.nanmin(centre_f - low) / 1e6,
        "reach_up_lock_mhz": (top - centre_f)[lock].min() / 1e6,
        "reach_down_lock_mhz": (centre_f - low)[lock].min() / 1e6,
        "kvco_min_mhz_per_v": np.nanmin(kvco) / 1e6,
        "kvco_max_mhz_per_v": np.nanmax(kvco) / 1e6,
        "kvco_low_min_mhz_per_v": np.nanmin(kvco_low) / 1e6,
        "kvco_low_max_mhz_per_v": np.nanmax(kvco_low) / 1e6,
        "kvco_top_min_mhz_per_v": np.nanmin(kvco_top) / 1e6,
        "kvco_top_max_mhz_per_v": np.nanmax(kvco_top) / 1e6,
        "swing_min_v": np.nanmin(swing),
        "swing_max_v": np.nanmax(swing),
    }
    if np.isfinite(steps).any():
        figures["step_max_mhz"] = np.nanmax(steps) / 1e6
    for band in range(len(freq)):
        figures[f"flow_b{band}_ghz"] = low[band] / 1e9
        figures[f"fhigh_b{band}_ghz"] = top[band] / 1e9
        per_band = {f"fcentre_b{band}_ghz": centre_f[band] / 1e9, f"kvco_b{band}_mhz_per_v": kvco[band] / 1e6,
                    f"kvco_low_b{band}_mhz_per_v": kvco_low[band] / 1e6,
                    f"kvco_top_b{band}_mhz_per_v": kvco_top[band] / 1e6}
        figures.update({name: value for name, value in per_band.items() if np.isfinite(value)})
    return figures


# The table measures every band at both window ends. Bands 0 and 15, the ends of the range, also get
# the inner controls, and the bands that reach into 4.90 to 5.10 GHz the centre pair. Band 15 is
# reached through band 14, so that it follows its neighbour as in the full run; band 14 is then a
# lead-in, and its span at an inner control is not part of the table.
EDGE_BANDS = [0, BANDS - 1]
LEAD_IN = {BANDS - 1: BANDS - 2}


def with_lead_ins(bands):
    return sorted(set(bands) | {LEAD_IN[band] for band in bands if band in LEAD_IN})


def table_plan(controls):
    """The first pass: (control index, control, bands) of every band at both window ends, and of the
    edge bands at the outer pair of inner controls."""
    plan = [(0, controls[0], list(range(BANDS))), (5, controls[5], list(range(BANDS)))]
    plan += [(index, controls[index], with_lead_ins(EDGE_BANDS)) for index in (1, 4)]
    return plan


def lock_plan(controls, measured):
    """The second pass, from the first pass's window ends: the centre pair in the edge bands and in the
    bands that reach into 4.90 to 5.10 GHz, and the bands of the table (judged_points)."""
    low = np.array([measured[band, 0][1] for band in range(BANDS)])
    top = np.array([measured[band, 5][1] for band in range(BANDS)])
    lock = [int(band) for band in np.flatnonzero(lock_bands(low, top))]
    if not lock:
        raise ValueError("no band reaches the 4.90 to 5.10 GHz span")
    return [(index, controls[index], with_lead_ins(EDGE_BANDS + lock)) for index in (2, 3)], lock


def judged_points(lock):
    """(band, control index) of every point of the table."""
    points = {(band, index) for band in range(BANDS) for index in (0, 5)}
    points |= {(band, index) for band in EDGE_BANDS for index in range(1, 5)}
    points |= {(band, index) for band in lock for index in (2, 3)}
    return points


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    low, centre, top = window(vdd)

    # Start-up from enable with Q at its low end: the highest band at the window bottom (least gm
    # margin) and band 0 at the window top (largest swing). The second runs on until the centre tap
    # holds, and its end state gives the table's presets.
    cases = (("startup", BANDS - 1, low), ("startup_b0", 0, top))
    jobs = [(startup_case, (folder / "startup", vdd, BANDS - 1, low, Q_STARTUP)),
            (startup_state, (folder / "startup_b0", vdd, 0, top, Q_STARTUP))]
    with ThreadPoolExecutor(max_workers=workers(len(jobs))) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        outcomes = [future.result() for future in futures]
    *_, presets, state = outcomes[1]
    if presets is None:
        raise ValueError("band 0 does not start from enable at the window top, so the table has no presets")

    controls = [low, low + KVCO_STEP, centre - KVCO_STEP / 2, centre + KVCO_STEP / 2,
                top - KVCO_STEP, top]
    measured = measure_plan(folder, vdd, table_plan(controls), presets=presets)
    second, lock = lock_plan(controls, measured)
    measured.update(measure_plan(folder, vdd, second, presets=presets))
    points = judged_points(lock)
    missing = points - set(measured)
    if missing:
        raise ValueError(f"the table lacks {len(missing)} points, band {min(missing)[0]} first")
    measured = {point: values for point, values in measured.items() if point in points}
    freq, drift, swing, extensions = plan_arrays(measured, list(range(BANDS)), len(controls))
    figures = tuning_figures(freq, controls, swing)
    figures["points"] = len(measured)
    figures["drift_max_mhz"] = np.nanmax(np.abs(drift)) / 1e6
    figures["dwell_extensions"] = int(extensions.sum())

    figures.update(state)
    spans = [f"b{band:02d}_c{index}.txt" for band, index in sorted(measured)]
    figures["table_ctap_offset_mv"] = 1e3 * table_ctap_offset(folder, spans, state["ctap_v"])
    for (name, _, _), (ok, seconds, final, *_) in zip(cases, outcomes):
        figures[f"{name}_ok"] = ok
        figures[f"{name}_swing_v"] = final
        if ok:
            figures[f"{name}_ns"] = seconds * 1e9

    figures["cpu_s"] = children_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"vco: {error}")
