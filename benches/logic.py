#!/usr/bin/env python3
"""Logic bench: the Icarus reset test and unit benches, then pll_ctrl through d_cosim around the
model at its design values."""

import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

from parts import workers  # noqa: E402

DECK = HERE / "model_closed.sp"
DESIGN = ROOT / "model" / "design.spice"
LIBRARY = ROOT / "build" / "cosim" / "pll_ctrl.so"
RTL = ROOT / "rtl"
RESET_BENCH = RTL / "tb" / "pll_ctrl_reset_tb.sv"

# Icarus unit benches: name, bench and the modules it tests
UNIT_BENCHES = [("lock_monitor", RTL / "tb" / "lock_monitor_tb.sv", [RTL / "lock_monitor.sv"])]

# Logic timing, as set by the parameters of rtl/pll_ctrl.sv and rtl/sequencer.sv
FREF = 156.25e6
COUNT_TARGET = 256
BIAS_CYCLES = 117
SEARCH_COUNTS_MAX = 6
TIMEOUT_CYCLES = 313
LOCK_TIME_MAX = 20e-6

# Start-up that BIAS must outlast: the clamp from 0 V with the bias cell, 0.99 us at ss and -40 C on
# the pump's schematic, the slowest of the pump bench's corners and of the fit's VCO start-ups
STARTUP_REQUIRED = 0.99e-6

# State codes on state[2:0]
BIAS, SEARCH, ACQUIRE, CAL, RUN, IDLE, RECAL = range(7)
STATE_NAMES = {BIAS: "BIAS", SEARCH: "SEARCH", ACQUIRE: "ACQUIRE", CAL: "CAL", RUN: "RUN",
               IDLE: "IDLE", RECAL: "RECAL"}

# Register map
CTRL, STATUS, BAND, TRIM, LOCKCFG, COUNT, STATE = range(7)
ENABLE, RECAL_BIT, RELOCK_BIT, AUTO_RELOCK, BAND_FORCE, TRIM_FORCE = (1 << bit for bit in range(6))

# Signals the checks read from closed.txt
DIGITAL = ("phase_ok", "vc_low", "vc_high", "clamp", "en_cp", "det_chop", "locked", "lol",
           "cal_done", "cal_fail")
BUSES = {"band": ("band3", "band2", "band1", "band0"),
         "trim": ("trim4", "trim3", "trim2", "trim1", "trim0"),
         "state": ("state2", "state1", "state0"),
         "rdata": tuple(f"rdata{bit}" for bit in range(7, -1, -1))}

# ngspice runs at a time, fixed rather than taken from the machine's load
CASE_WORKERS = 4

# A bus value held for less than this is an edge between two codes, not a code
SETTLED = 1e-9

# The state output leads the registered outputs by one clk_cfg cycle, and the first clk_cfg
# edge applies the reset, so the waveforms are judged from JUDGE_FROM on
OUTPUT_DELAY = 30e-9
JUDGE_FROM = 50e-9

# Locked may stay high this many reference cycles after the phase error leaves the lock
# detector's window, which covers the 4 missed cycles and the synchronizers
LOCK_GRACE_CYCLES = 20

# locked must fall within this many reference cycles of the fourth missed phase_ok in a row: two
# synchronizer flops, the monitor's flag and the sequencer's flop, each a clk_cfg cycle
MISS_REACTION_CYCLES = 12

# Case settings: the railed loop's shortfall and the slow slip, both at a top rail this far below
# the supply, the lock level of those two cases below the supply and the time of their oscillator
# step, the I/Q error that no code can trim, the detector offset for the chopped search
# (input-referred, deg) and the code of the forced case
SHORT = 0.004
SLIP = 0.001
RAIL_MARGIN = 0.005
LOCK_BELOW_RAIL = 0.15
STEP_AT = 6e-6
CAL_FAIL_EXTRA = 12.0
DET_OFFSET = 2.0
FORCED_CODE = 5

# A case with an event pauses where that output rises (after event_after), runs on this long and
# ends; tstop bounds a case whose event never comes
RUN_ON = 1e-6

# Stimulus edges and register write timing
EDGE = 100e-12
WRITE_SETUP = 10e-9
WRITE_PULSE = 20e-9
RESET_AT = 100e-9


class BenchError(Exception):
    """A check that could not run."""


# reset test

def reset_unknowns(text):
    """Number of output bits the reset test saw unknown, from its printout."""
    samples = re.findall(r"^reset_tb samples (\d+)\s*$", text, re.MULTILINE)
    counts = re.findall(r"^reset_tb unknown_bits (\d+)\s*$", text, re.MULTILINE)
    if len(samples) != 1 or len(counts) != 1:
        raise BenchError("reset test: no single summary in its output")
    if int(samples[0]) == 0:
        raise BenchError("reset test: no output was sampled")
    return int(counts[0])


def reset_test(folder):
    work = Path(folder) / "reset"
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"reset test: {tool} is not installed")
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    if not sources:
        raise BenchError(f"reset test: no SystemVerilog under {RTL}")
    image = work / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RESET_BENCH), *sources],
                           capture_output=True, text=True)
    (work / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"reset test: iverilog failed: {build.stderr.strip()[-500:]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"reset test: vvp exited with {run.returncode}")
    for line in run.stdout.splitlines():
        if line.startswith("reset_tb unknown output"):
            print(f"logic: {line}", file=sys.stderr)
    return reset_unknowns(run.stdout)


# unit benches

def unit_results(text, name):
    """Checks of a unit bench from its printout, as (number of checks, names that failed). Every
    line of the bench must parse, and its summary must agree with its check lines."""
    prefix = f"{name}_tb "
    passed, failed, summary = [], [], []
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        body = line[len(prefix):].rstrip()
        if match := re.fullmatch(r"check (\S+) pass", body):
            passed.append(match.group(1))
        elif match := re.fullmatch(r"check (\S+) FAIL\b.*", body):
            failed.append(match.group(1))
        elif match := re.fullmatch(r"checks (\d+) failures (\d+)", body):
            summary.append((int(match.group(1)), int(match.group(2))))
        else:
            raise BenchError(f"{name} bench: unparsed line {line!r}")
    names = passed + failed
    if len(summary) != 1:
        raise BenchError(f"{name} bench: no single summary in its output")
    if not names:
        raise BenchError(f"{name} bench: no check ran")
    if len(set(names)) != len(names):
        raise BenchError(f"{name} bench: a check printed twice")
    if summary[0] != (len(names), len(failed)):
        raise BenchError(f"{name} bench: summary {summary[0]} against {len(names)} checks and "
                         f"{len(failed)} failures printed")
    return len(names), failed


def unit_bench(folder, name, bench, sources):
    """Compile and run one Icarus unit bench, returning (checks, failed check names)."""
    work = Path(folder) / "unit"
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{name} bench: {tool} is not installed")
    for path in (bench, *sources):
        if not Path(path).is_file():
            raise BenchError(f"{name} bench: no file {path}")
    image = work / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), *map(str, sources)],
                           capture_output=True, text=True)
    (work / f"{name}.iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"{name} bench: iverilog failed: {build.stderr.strip()[-500:]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / f"{name}.vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name} bench: vvp exited with {run.returncode}")
    for line in run.stdout.splitlines():
        if " FAIL " in line:
            print(f"logic: {line}", file=sys.stderr)
    return unit_results(run.stdout, name)


def unit_benches(folder, benches=None):
    """Every unit bench, as (checks, failure names, errors). A bench that cannot build, run or be
    read counts as one failed check and one error."""
    checks, failures, errors = 0, [], []
    for name, bench, sources in UNIT_BENCHES if benches is None else benches:
        try:
            count, failed = unit_bench(folder, name, bench, sources)
        except BenchError as error:
            checks += 1
            failures.append(f"{name}.run")
            errors.append(str(error))
            print(f"logic: FAIL {name}.run: {error}", file=sys.stderr)
            continue
        checks += count
        failures += [f"{name}.{check}" for check in failed]
        print(f"logic: {name} bench: {count} checks, {len(failed)} failed", file=sys.stderr)
    return checks, failures, errors


# waveforms

def read_closed(path):
    """closed.txt as a dict of columns, names without v(), from a wr_singlescale table with names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise BenchError(f"{path}: empty")
        try:
            float(header[0])
        except ValueError:
            pass
        else:
            raise BenchError(f"{path}: no vector names in the first row")
        data = np.fromfile(handle, sep=" ")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in header]
    if len(set(names)) != len(names):
        raise BenchError(f"{path}: repeated names {names}")
    if data.size == 0 or data.size % len(names):
        raise BenchError(f"{path}: {data.size} numbers do not fill rows of {len(names)}")
    table = data.reshape(-1, len(names))
    if len(table) < 2 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: too few rows, or nan or inf in the table")
    if np.any(np.diff(table[:, 0]) < 0):
        raise BenchError(f"{path}: time goes backwards")
    return {name: table[:, column] for column, name in enumerate(names)}


def signal(waves, name):
    if name not in waves:
        raise BenchError(f"no column {name!r} in the waveforms")
    return waves[name]


def bus_values(waves, bits, level):
    value = np.zeros(len(signal(waves, "time")), dtype=int)
    for bit in bits:
        value = 2 * value + (signal(waves, bit) > level)
    return value


def segments(t, values, settled=SETTLED):
    """Runs of one value as (value, start, end), with runs shorter than settled merged away."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values)
    if t.shape != values.shape or len(t) < 2:
        raise BenchError("segments: time and values differ in shape, or too few points")
    change = np.flatnonzero(values[1:] != values[:-1]) + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change, [len(t) - 1]))
    runs = []
    for first, last in zip(starts, ends):
        start, end = t[first], t[last]
        value = int(values[first])
        if runs and runs[-1][0] == value:
            runs[-1] = (value, runs[-1][1], end)
        elif end - start < settled and last != len(t) - 1:
            continue
        else:
            runs.append((value, start, end))
    merged = []
    for run in runs:
        if merged and merged[-1][0] == run[0]:
            merged[-1] = (run[0], merged[-1][1], run[2])
        else:
            merged.append(run)
    return merged


def value_at(runs, time):
    for value, start, end in runs:
        if start <= time <= end:
            return value
    raise BenchError(f"no settled value at {time * 1e6:.3f} us")


def rising_edges(t, v, level):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    index = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def both_edges(t, v, level):
    """Rising and falling crossings of level, in time order."""
    falling = rising_edges(t, -np.asarray(v, dtype=float), -level)
    return np.sort(np.concatenate((rising_edges(t, v, level), falling)))


def phase_errors(ref_edges, fb_edges):
    """Each reference edge with the nearest feedback edge's offset (positive when fb is late)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        return ref_edges, np.full(len(ref_edges), np.inf)
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 1, max(len(fb_edges) - 1, 1))
    before = after - 1
    if len(fb_edges) == 1:
        return ref_edges, fb_edges[0] - ref_edges
    late = fb_edges[after] - ref_edges
    early = fb_edges[before] - ref_edges
    return ref_edges, np.where(np.abs(early) <= np.abs(late), early, late)


def false_lock_edges(times, errors, locked_runs, window, grace_cycles=LOCK_GRACE_CYCLES, period=1 / FREF):
    """Reference edges at which locked is high although the phase error is outside the lock
    detector's window, leaving the grace time before each fall of locked."""
    bad = []
    for value, start, end in locked_runs:
        if value != 1:
            continue
        limit = end - grace_cycles * period
        inside = (times >= start) & (times <= limit)
        bad.extend(times[inside & (np.abs(errors) > window)])
    return np.asarray(bad)


def miss_run_time(samples, phase_ok_runs, after, stop, misses=4):
    """Time of the sample at which phase_ok, read at each sample later than after, first reads low
    misses samples in a row, or None if it never does before stop."""
    samples = np.asarray(samples, dtype=float)
    run = 0
    for read in samples[(samples > after) & (samples < stop)]:
        run = 0 if value_at(phase_ok_runs, read) else run + 1
        if run == misses:
            return read
    return None


# fitted model

def band_frequency(params, band, vctrl, scale=1.0):
    """VCO frequency of a band from the fitted table, on the curve that the behavioural oscillator
    draws (loopgain.vco_point), continued beyond the window."""
    import loopgain

    return scale * loopgain.vco_point(params, band, vctrl)[0]


def search_bands(params, fref, scale=1.0, tolerance=2.0):
    """Bands the search may keep: the one whose count at the clamp level is nearest the target,
    and its neighbour when the two distances differ by less than the counts' quantisation."""
    vclamp = params["fit_vclamp"]
    distance = []
    for band in range(16):
        count = COUNT_TARGET * band_frequency(params, band, vclamp, scale) / (32 * fref)
        distance.append(abs(count - COUNT_TARGET))
    distance = np.asarray(distance)
    best = int(np.argmin(distance))
    allowed = {best}
    for neighbour in (best - 1, best + 1):
        if 0 <= neighbour < 16 and distance[neighbour] - distance[best] < tolerance:
            allowed.add(neighbour)
    return allowed


def ideal_code(params, iq_extra=0.0):
    """Trim code, as a real number, where the fitted I/Q error is zero."""
    slope = params["fit_trim_slope"]
    if slope == 0 or not np.isfinite(slope):
        raise BenchError(f"fit_trim_slope is {slope}")
    return 16 - (params["fit_iq_mid"] + iq_extra) / slope


def largest_step(runs):
    """Largest change between successive settled codes."""
    values = [value for value, _, _ in runs]
    if len(values) < 2:
        return 0
    return int(np.max(np.abs(np.diff(values))))


# stimulus

@dataclass
class Stimulus:
    """Reset and register port of one case: reset pulses, writes, and the address held between."""
    vdd: float
    resets: list = field(default_factory=list)
    writes: list = field(default_factory=list)
    reads: list = field(default_factory=lambda: [(0.0, STATUS)])

    def write(self, time, address, data):
        self.writes.append((time, address, data))
        return self

    def read(self, time, address):
        self.reads.append((time, address))
        return self

    def reset(self, time, length):
        self.resets.append((time, length))
        return self

    def pwl(self, name, points):
        if len(points) == 1:
            return f"v{name} {name} 0 dc {points[0][1]:.6g}"
        text = " ".join(f"{time:.9g} {level:.6g}" for time, level in points)
        return f"v{name} {name} 0 pwl({text})"

    @staticmethod
    def steps(initial, changes):
        points = [(0.0, initial)]
        level = initial
        for time, new in sorted(changes):
            if new == level:
                continue
            points.append((time, level))
            points.append((time + EDGE, new))
            level = new
        return points

    def address_at(self, time):
        for start, address, _ in sorted(self.writes):
            if start - WRITE_SETUP <= time < start + WRITE_PULSE + WRITE_SETUP:
                return address
        held = [address for start, address in sorted(self.reads) if start <= time]
        return held[-1] if held else STATUS

    def text(self):
        high = self.vdd
        lines = ["* reset and register port of this case"]

        resets = [(RESET_AT, high)]
        for time, length in self.resets:
            resets += [(time, 0.0), (time + length, high)]
        lines.append(self.pwl("rst_n", self.steps(0.0, resets)))

        enables, datas = [], []
        for time, _, data in sorted(self.writes):
            enables += [(time, high), (time + WRITE_PULSE, 0.0)]
            datas.append((time - WRITE_SETUP, data))
        lines.append(self.pwl("reg_we", self.steps(0.0, enables)))

        # Each write holds its own address around the pulse, and the read address holds between
        changes = sorted({time for time, _ in self.reads}
                         | {time - WRITE_SETUP for time, _, _ in self.writes}
                         | {time + WRITE_PULSE + WRITE_SETUP for time, _, _ in self.writes})
        initial = self.address_at(0.0)
        for bit in (2, 1, 0):
            levels = [(time, high * ((self.address_at(time) >> bit) & 1)) for time in changes if time > 0]
            lines.append(self.pwl(f"reg_addr{bit}", self.steps(high * ((initial >> bit) & 1), levels)))
        for bit in range(7, -1, -1):
            levels = [(time, high * ((data >> bit) & 1)) for time, data in datas]
            lines.append(self.pwl(f"reg_wdata{bit}", self.steps(0.0, levels)))
        return "\n".join(lines) + "\n"


# cases

@dataclass
class Case:
    name: str
    tstop: float
    stimulus_writes: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    resets: list = field(default_factory=list)
    ref_ppm: float = 0.0
    ref_jump_at: float = 1.0
    ref_jump_s: float = 0.0
    ref_stop_at: float = 0.0
    ref_stop_s: float = 0.0
    flags_held: tuple = ()
    vco_scale: float = 1.0
    scale_step: float = 0.0
    scale_at: float = 1.0
    iq_extra: float = 0.0
    det_extra: float = 0.0
    startup: float = None
    event: str = None
    event_after: float = 0.0
    checks: list = field(default_factory=list)

    @property
    def fref(self):
        return FREF * (1 + 1e-6 * self.ref_ppm)


def case_text(case, params):
    startup = params["fit_vco_startup"] if case.startup is None else case.startup
    lines = [f"* case {case.name}",
             f'.param pll_ctrl_library="{LIBRARY}"',
             f".param tstop={case.tstop:.6g} rst_at={RESET_AT:.6g}",
             f".param ref_ppm={case.ref_ppm:.6g}",
             f".param ref_jump_at={case.ref_jump_at:.6g} ref_jump_s={case.ref_jump_s:.6g}",
             f".param case_vco_scale={case.vco_scale:.9g} case_scale_step={case.scale_step:.9g} "
             f"case_scale_at={case.scale_at:.9g}",
             f".param case_iq_extra={case.iq_extra:.6g}",
             f".param case_det_extra={case.det_extra:.6g} case_startup={startup:.6g}"]

    # The deck's reference stays low for good after ref_stop_at, so a stop that ends is made here by
    # a switch to ground at the reference input, after the source's own 50 ohm
    if case.ref_stop_s > 0:
        start, end = case.ref_stop_at, case.ref_stop_at + case.ref_stop_s
        lines += ["* reference held low for a while",
                  "sstop ref 0 stop_control 0 stop_switch",
                  f"vstop stop_control 0 pwl(0 0 {start:.9g} 0 {start + EDGE:.9g} 1 {end:.9g} 1 "
                  f"{end + EDGE:.9g} 0)",
                  ".model stop_switch sw vt=0.5 vh=0.1 ron=1 roff=1g"]

    # A window flag held low by a threshold beyond the rails
    for flag in case.flags_held:
        threshold = {"vc_high": "2*fit_vdd", "vc_low": "-fit_vdd"}[flag]
        lines.append(f".param fit_{flag}={{{threshold}}}")
    return "\n".join(lines) + "\n"


def design_values(path=DESIGN):
    """The model's design values, {name: value}, from the .param lines of path; any other line that
    is not a comment or blank fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no design values at {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() != ".param" or len(words) < 2:
            raise BenchError(f"{path}:{number}: not a .param line: {line!r}")
        for word in words[1:]:
            name, _, text = word.partition("=")
            try:
                value = float(text)
            except ValueError:
                raise BenchError(f"{path}:{number}: {word!r} is not a name and a number") from None
            if not name or name in values or not np.isfinite(value):
                raise BenchError(f"{path}:{number}: {word!r} repeats a name or is not finite")
            values[name] = value
    return values


def simulate_case(folder, case, params, vdd):
    """Write the case's decks and run ngspice in its own folder, returning the folder."""
    import model

    work = Path(folder) / case.name
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*.txt"):
        old.unlink()
    shutil.copy(DESIGN, work / "values.spice")
    (work / "case.spice").write_text(case_text(case, params))
    stimulus = Stimulus(vdd)
    for write in case.stimulus_writes:
        stimulus.write(*write)
    for read in case.reads:
        stimulus.read(*read)
    for reset in case.resets:
        stimulus.reset(*reset)
    (work / "stimulus.spice").write_text(stimulus.text())

    pauses, run_on = [], None
    if case.event is not None:
        if case.event_after > 0:
            pauses.append(f"v(clock) > {case.event_after:.12e}")
        pauses.append(f"v({case.event}) > {vdd / 2:.6g}")
        run_on = RUN_ON
    (work / "control.spice").write_text(model.control(vdd, case.tstop, pauses, run_on))
    try:
        model.run_deck(work, DECK.name)
    except ValueError as error:
        raise BenchError(f"{case.name}: {error}") from None
    return work


def case_waves(work):
    # ref and fb at every time point, where their rising edges are resolved to about 1 ps; closed.txt
    # is linearized up to the tran's stop time, so its rows past the last point are not the run's
    edges = read_closed(work / "edges.txt")
    waves = read_closed(work / "closed.txt")
    kept = signal(waves, "time") <= signal(edges, "time")[-1] * (1 + 1e-12)
    waves = {name: values[kept] for name, values in waves.items()}
    waves["edges_time"] = signal(edges, "time")
    waves["edges_ref"] = signal(edges, "ref")
    waves["edges_fb"] = signal(edges, "fb")
    (work / "edges.txt").unlink()
    return waves


class Judge:
    """The checks of one case, each named and counted."""

    def __init__(self, case, waves, params, vdd):
        self.case = case
        self.params = params
        self.vdd = vdd
        self.level = vdd / 2
        keep = signal(waves, "time") >= JUDGE_FROM
        if keep.sum() < 2:
            raise BenchError(f"{case.name}: no waveform after {JUDGE_FROM * 1e9:.0f} ns")
        edge_time = signal(waves, "edges_time")
        self.ref_edges = rising_edges(edge_time, signal(waves, "edges_ref"), self.level)
        self.fb_edges = rising_edges(edge_time, signal(waves, "edges_fb"), self.level)
        waves = {name: values[keep] for name, values in waves.items() if not name.startswith("edges_")}
        self.t = signal(waves, "time")
        self.waves = waves

        # phase_ok is read where the lock monitor reads it, on both edges of clk_cfg. It is renewed
        # just after the reference's falling edge, so a read at a fixed offset from the rising edge
        # can land on its change and take the wrong cycle.
        self.cfg_edges = both_edges(self.t, signal(waves, "clk_cfg"), self.level)
        self.failures = []
        self.count = 0
        self.runs = {name: segments(self.t, signal(waves, name) > self.level) for name in DIGITAL}
        for name, bits in BUSES.items():
            self.runs[name] = segments(self.t, bus_values(waves, bits, self.level))

    def check(self, name, ok, detail=""):
        self.count += 1
        if not ok:
            self.failures.append(f"{self.case.name}.{name}")
            print(f"logic: FAIL {self.case.name}.{name}: {detail}", file=sys.stderr)

    # helpers

    def states(self):
        return [(value, start, end) for value, start, end in self.runs["state"]]

    def first_time(self, name, value, after=0.0):
        """First time at or after `after` that the signal holds value."""
        for run_value, start, end in self.runs[name]:
            if run_value == value and end > after:
                return max(start, after)
        return None

    def next_change(self, name, value, after):
        """First time after `after` that the signal changes to value."""
        for run_value, start, _ in self.runs[name]:
            if run_value == value and start > after:
                return start
        return None

    def value(self, name, time):
        return value_at(self.runs[name], time)

    def state_spans(self, state):
        return [(start, end) for value, start, end in self.states() if value == state]

    # checks shared by the cases

    def sequence(self, expected):
        seen = [value for value, _, _ in self.states()]
        self.check("sequence", seen[:len(expected)] == expected,
                   f"states {[STATE_NAMES.get(s, s) for s in seen]}, expected to start "
                   f"{[STATE_NAMES[s] for s in expected]}")

    def bias_and_pump(self):
        spans = self.state_spans(BIAS)
        if not spans:
            self.check("bias", False, "no BIAS state")
            return
        start, end = spans[0]
        length = end - start
        needed = max(STARTUP_REQUIRED, self.case.startup or self.params["fit_vco_startup"])
        self.check("bias_length", length > needed,
                   f"BIAS lasted {length * 1e6:.3f} us, the start-up to outlast is {needed * 1e6:.3f} us")
        self.check("pump_on_in_bias", self.value("en_cp", start + OUTPUT_DELAY) == 1
                   and self.value("clamp", start + OUTPUT_DELAY) == 1,
                   "en_cp and clamp must both rise as BIAS begins")
        acquire = self.state_spans(ACQUIRE)
        if acquire:
            pump_runs = [run for run in self.runs["en_cp"] if run[1] <= start + OUTPUT_DELAY <= run[2]]
            self.check("pump_held_to_acquire", bool(pump_runs) and pump_runs[0][0] == 1
                       and pump_runs[0][2] >= acquire[0][1],
                       "en_cp fell between BIAS and ACQUIRE")
            clamp_off = self.next_change("clamp", 0, start + OUTPUT_DELAY)
            self.check("clamp_released_at_acquire", clamp_off is not None
                       and abs(clamp_off - acquire[0][0]) < 2 / self.case.fref * 2,
                       f"clamp fell at {clamp_off}, ACQUIRE began at {acquire[0][0]}")

    def search(self, allowed):
        spans = self.state_spans(SEARCH)
        if not spans:
            self.check("search", False, "no SEARCH state")
            return None
        start, end = spans[0]
        bands = [value for value, run_start, run_end in self.runs["band"]
                 if run_end > start and run_start < end]
        self.check("search_counts", len(bands) <= SEARCH_COUNTS_MAX,
                   f"{len(bands)} bands tried, at most {SEARCH_COUNTS_MAX}")
        chosen = self.value("band", end + OUTPUT_DELAY)
        self.check("search_band", chosen in allowed, f"band {chosen} kept, expected one of {sorted(allowed)}")
        return chosen

    def fb_running_before(self, time):
        started = self.fb_edges[self.fb_edges < time]
        self.check("oscillator_started", len(started) > 10,
                   f"{len(started)} feedback edges before {time * 1e6:.3f} us")

    def lock_within(self, limit):
        rise = self.first_time("locked", 1)
        self.check("locked", rise is not None and rise - RESET_AT <= limit,
                   f"locked rose at {rise}, limit {limit * 1e6:.1f} us after reset")
        return rise

    def acquire_ignores_flags(self):
        period = 2 / self.case.fref
        for start, end in self.state_spans(ACQUIRE):
            timeout = start + (TIMEOUT_CYCLES - 2) * period
            runs = [value for value, run_start, run_end in self.runs["band"]
                    if run_end > start + OUTPUT_DELAY and run_start < min(end, timeout)]
            self.check("acquire_band_held", len(set(runs)) <= 1,
                       f"band moved in ACQUIRE before the timeout: {runs}")

    def true_lock(self):
        window = self.params["fit_lock_sample"] - self.params["fit_pfd_reset"]
        times, errors = phase_errors(self.ref_edges, self.fb_edges)
        bad = false_lock_edges(times, errors, self.runs["locked"], window, period=1 / self.case.fref)
        self.check("true_lock", len(bad) == 0,
                   f"locked high at {len(bad)} reference edges with the phase error outside "
                   f"{window * 1e9:.2f} ns, first at {bad[0] * 1e6:.3f} us" if len(bad) else "")

    def calibrated(self, iq_extra=0.0, det_extra=0.0):
        spans = self.state_spans(CAL)
        if not spans:
            self.check("cal", False, "no CAL state")
            return None
        end = min(spans[0][1] + OUTPUT_DELAY, self.t[-1])
        done = self.first_time("cal_done", 1, after=spans[0][0])
        self.check("cal_done", done is not None, "cal_done never rose")
        self.check("cal_pass", self.value("cal_fail", end) == 0, "cal_fail set")
        code = self.value("trim", end)
        ideal = ideal_code(self.params, iq_extra)
        self.check("cal_code", abs(code - ideal) <= 1.0,
                   f"frozen code {code}, zero error at code {ideal:.2f}")
        return code

    def frozen_in_run(self):
        for start, end in self.state_spans(RUN):
            inside = [value for value, run_start, run_end in self.runs["trim"]
                      if run_end > start + OUTPUT_DELAY and run_start < end - SETTLED]
            self.check("trim_frozen", len(set(inside)) <= 1, f"trim moved in RUN: {inside}")
            self.check("detector_off", self.value("det_chop", 0.5 * (start + end)) == 0
                       and self.en_det_low(start, end), "detector core or chop on in RUN")

    def en_det_low(self, start, end):
        if "en_det" not in self.waves:
            return True
        inside = (self.t > start + SETTLED) & (self.t < end - SETTLED)
        return not np.any(signal(self.waves, "en_det")[inside] > self.level)

    def slip(self, start, stop):
        """Feedback frequency against the reference over a span, as a fraction."""
        ref = self.ref_edges[(self.ref_edges >= start) & (self.ref_edges <= stop)]
        fb = self.fb_edges[(self.fb_edges >= start) & (self.fb_edges <= stop)]
        if len(ref) < 10 or len(fb) < 10:
            raise BenchError(f"{self.case.name}: too few edges for a slip between {start} and {stop}")
        return ((len(fb) - 1) / (fb[-1] - fb[0])) / ((len(ref) - 1) / (ref[-1] - ref[0])) - 1

    def railed_setup(self, expected):
        """The feedback's measured offset over the last 2 us must be the one the case is set for."""
        offset = self.slip(self.t[-1] - 2e-6, self.t[-1])
        self.check("railed_setup", 0.5 <= offset / expected <= 2.0,
                   f"feedback {offset * 100:+.3f}% from the reference, the case is set for {expected * 100:+.2f}%")

    def report_release(self):
        """Feedback phase against the reference when the clamp lets go, for the record."""
        acquire = self.state_spans(ACQUIRE)
        if not acquire:
            return
        release = self.next_change("clamp", 0, acquire[0][0] - OUTPUT_DELAY)
        if release is None:
            return
        times, errors = phase_errors(self.ref_edges, self.fb_edges)
        after = np.flatnonzero(times >= release)
        if len(after):
            degrees = 360 * errors[after[0]] * self.case.fref
            lock = self.first_time("locked", 1) or self.t[-1]
            flags = [name for name in ("vc_low", "vc_high")
                     if (self.first_time(name, 1, release) or np.inf) < lock]
            print(f"logic: {self.case.name}: feedback {degrees:+.0f} deg at the clamp's release, "
                  f"window flags before lock: {flags or 'none'}", file=sys.stderr)

    def status_readback(self):
        # STATUS read back on rdata against the pins, 2 clk_cfg cycles after any change
        reads = [(time, address) for time, address in self.case.reads] or [(0.0, STATUS)]
        if reads[0][1] != STATUS:
            return
        stop = reads[1][0] if len(reads) > 1 else self.t[-1]
        probes = np.linspace(RESET_AT + 1e-6, stop - 0.1e-6, 25)
        wrong = 0
        for time in probes:
            try:
                rdata = self.value("rdata", time)
                pins = (self.value("locked", time) | self.value("lol", time) << 1
                        | self.value("cal_done", time) << 2 | self.value("cal_fail", time) << 3)
                late = (self.value("locked", time - 30e-9) | self.value("lol", time - 30e-9) << 1
                        | self.value("cal_done", time - 30e-9) << 2 | self.value("cal_fail", time - 30e-9) << 3)
            except BenchError:
                continue
            if (rdata & 0x0F) not in (pins, late):
                wrong += 1
        self.check("status_readback", wrong == 0, f"{wrong} of {len(probes)} STATUS reads differ from the pins")


def forced_writes(band, trim=None, extra=0):
    """Register writes just after reset that force the band (and the trim code) before BIAS ends."""
    writes = [(300e-9, BAND, band)]
    control = ENABLE | AUTO_RELOCK | BAND_FORCE | extra
    if trim is not None:
        writes.append((400e-9, TRIM, trim))
        control |= TRIM_FORCE
    writes.append((500e-9, CTRL, control))
    return writes


def best_band(params, fref, scale=1.0):
    vclamp = params["fit_vclamp"]
    counts = [abs(band_frequency(params, band, vclamp, scale) / (32 * fref) - 1) for band in range(16)]
    return int(np.argmin(counts))


def cold_start_case(name, ppm, tstop=25e-6):
    def checks(judge):
        judge.sequence([IDLE, BIAS, SEARCH, ACQUIRE, CAL, RUN])
        judge.bias_and_pump()
        judge.search(search_bands(judge.params, judge.case.fref))
        judge.acquire_ignores_flags()
        judge.lock_within(LOCK_TIME_MAX)
        judge.true_lock()
        judge.check("no_lol", judge.first_time("lol", 1) is None, "lol rose in a cold start")
        judge.calibrated()
        judge.frozen_in_run()
        judge.report_release()
        judge.status_readback()
    return Case(name, tstop, ref_ppm=ppm, event="cal_done", checks=[checks])


def acquire_phase_case(params, quarter):
    """The band forced to skip the search and released again in ACQUIRE, with the reference stepped
    by quarters of a period just before the clamp lets go. Under the clamp the feedback runs freely,
    so the step moves its phase at the release by a quarter period from one case to the next."""
    band = best_band(params, FREF)
    release = RESET_AT + (BIAS_CYCLES + 4) * 2 / FREF
    writes = forced_writes(band) + [(release + 0.2e-6, CTRL, ENABLE | AUTO_RELOCK)]

    def checks(judge):
        judge.sequence([IDLE, BIAS, ACQUIRE])
        judge.bias_and_pump()
        judge.acquire_ignores_flags()
        locked = judge.lock_within(LOCK_TIME_MAX)
        if locked is not None:
            judge.check("lock_band", judge.value("band", locked) == band,
                        f"locked in band {judge.value('band', locked)}, forced {band} before ACQUIRE")
        judge.true_lock()
        judge.report_release()
    return Case(f"acquire_{90 * quarter}", 5e-6, stimulus_writes=writes,
                ref_jump_at=release - 0.1e-6, ref_jump_s=0.25 * quarter / FREF, checks=[checks])


def band_reaches(params, band, fref, margin=5e6):
    """Whether a band reaches the target with vctrl between the window flags: True or False, or
    None when the target lies within margin of either end."""
    target = 32 * fref
    low = band_frequency(params, band, params["fit_vc_low"])
    high = band_frequency(params, band, params["fit_vc_high"])
    if low + margin < target < high - margin:
        return True
    if target < low - margin or target > high + margin:
        return False
    return None


def unreachable_band(params, fref, best, direction):
    """The band nearest the best one, on the side of direction, that cannot reach the target with
    vctrl between the window flags."""
    band = best + direction
    while 0 <= band < 16:
        if band_reaches(params, band, fref) is False:
            return band
        band += direction
    raise BenchError(f"no band {'above' if direction > 0 else 'below'} band {best} misses the target")


def timeout_step_case(params, direction):
    """The band forced to the nearest band on one side of the best one that misses the target
    inside the window, and the force released in ACQUIRE. The loop settles against a window end,
    and at the timeout the flag there must step the band once towards the target. The stepped band
    then locks with both flags low if the fitted table lets it reach the target inside the window,
    and otherwise lol rises at the second timeout."""
    best = best_band(params, FREF)
    band = unreachable_band(params, FREF, best, direction)
    toward = -direction
    stepped = band + toward
    reaches = band_reaches(params, stepped, FREF)
    flag = "vc_high" if direction > 0 else "vc_low"
    release = RESET_AT + (BIAS_CYCLES + 4) * 2 / FREF
    writes = forced_writes(band) + [(release + 0.2e-6, CTRL, ENABLE | AUTO_RELOCK)]

    def checks(judge):
        judge.sequence([IDLE, BIAS, ACQUIRE])
        judge.acquire_ignores_flags()
        acquire = judge.state_spans(ACQUIRE)
        if not acquire:
            judge.check("acquire", False, "no ACQUIRE state")
            return
        start = acquire[0][0]
        period = 2 / judge.case.fref
        timeout = start + TIMEOUT_CYCLES * period
        judge.check("flag_at_timeout", judge.value(flag, timeout - 0.1e-6) == 1,
                    f"{flag} low just before the timeout at {timeout * 1e6:.2f} us")
        bands = [(value, run_start) for value, run_start, run_end in judge.runs["band"]
                 if run_end > start + OUTPUT_DELAY]
        values = [value for value, _ in bands]
        judge.check("one_step", values == [band, stepped] and abs(bands[1][1] - timeout) < 0.1e-6,
                    f"bands {values} in ACQUIRE, expected {band} and then {stepped} at the timeout")
        locked = judge.first_time("locked", 1)
        lol = judge.first_time("lol", 1)
        good_lock = (locked is not None and judge.value("band", locked) == stepped
                     and judge.value("vc_low", locked) == 0 and judge.value("vc_high", locked) == 0
                     and lol is None)
        retry_lost = locked is None and lol is not None and abs(lol - (start + 2 * TIMEOUT_CYCLES * period)) < 0.1e-6
        if reaches is True:
            judge.check("step_locked", good_lock, f"band {stepped} reaches the target inside the window, "
                        f"but locked rose at {locked} and lol at {lol}")
        elif reaches is False:
            judge.check("retry_lost", retry_lost, f"band {stepped} cannot reach the target inside the window, "
                        f"but locked rose at {locked} and lol at {lol}")
        else:
            judge.check("step_outcome", good_lock or retry_lost, f"locked rose at {locked} and lol at {lol}")
        judge.true_lock()
        judge.report_release()
    name = "timeout_slow_band" if direction > 0 else "timeout_fast_band"
    return Case(name, 10.5e-6, stimulus_writes=writes, checks=[checks])


def bias_startup_case(params):
    def checks(judge):
        judge.sequence([IDLE, BIAS, SEARCH, ACQUIRE])
        judge.bias_and_pump()
        search = judge.state_spans(SEARCH)
        if search:
            judge.fb_running_before(search[0][0])
        judge.search(search_bands(judge.params, judge.case.fref))
        judge.lock_within(LOCK_TIME_MAX)
        judge.true_lock()
    return Case("bias_startup", 21e-6, startup=STARTUP_REQUIRED, event="locked", checks=[checks])


def relock_case(name, params, event, resume, **reference):
    """Lock with the band forced, then release the force so that the relock searches. A reference
    event in RUN must raise lol once the reference runs again (clk_cfg is the reference halved), and
    the relock must return to RUN with the trim code kept."""
    band = best_band(params, FREF)
    writes = forced_writes(band) + [(event - 0.5e-6, CTRL, ENABLE | AUTO_RELOCK)]

    def checks(judge):
        calibrations = judge.state_spans(CAL)
        judge.check("cal_once", len(calibrations) == 1 and calibrations[0][1] < event,
                    f"CAL spans {calibrations}, expected one before {event * 1e6:.1f} us")
        if not calibrations or judge.value("state", event - 0.1e-6) != RUN:
            judge.check("run_before_event", False, "not in RUN before the reference event")
            return
        frozen = judge.value("trim", event - 0.1e-6)
        lol = judge.next_change("lol", 1, event - 0.1e-6)
        judge.check("lol_raised", lol is not None and lol - resume < 1e-6,
                    f"lol rose at {lol}, the reference ran again at {resume * 1e6:.1f} us")
        after = [value for value, start, _ in judge.states() if start > event - 0.1e-6]
        judge.check("relock_sequence", after[:4] == [BIAS, SEARCH, ACQUIRE, RUN],
                    f"states after the event {[STATE_NAMES.get(s, s) for s in after]}")
        judge.check("relock_locked", judge.value("locked", judge.t[-1]) == 1, "not locked at the end")
        codes = {value for value, start, end in judge.runs["trim"] if end > event - 0.1e-6}
        judge.check("trim_kept", codes == {frozen}, f"trim codes {sorted(codes)} after the event, frozen {frozen}")
        searches = [end for start, end in judge.state_spans(SEARCH) if start > event]
        if searches:
            chosen = judge.value("band", searches[0] + OUTPUT_DELAY)
            allowed = search_bands(judge.params, judge.case.fref)
            judge.check("relock_band", chosen in allowed, f"band {chosen}, expected one of {sorted(allowed)}")
        judge.true_lock()
    return Case(name, resume + 20e-6, stimulus_writes=writes, event="locked", event_after=resume + 1e-6,
                checks=[checks], **reference)


def slip_case(name, params, shortfall, relock):
    """The best band forced, the oscillator scaled so that the loop locks LOCK_BELOW_RAIL under the
    supply with vc_high held low, and then in RUN the oscillator's scale stepped down so far that
    the band's top rail falls short of the target by shortfall, as an oscillator drifting over
    temperature would. The loop rails and slips, and the lock monitor must drop locked and raise
    lol on its miss rule. With relock the logic then goes back through BIAS to ACQUIRE, where the
    slipping loop must never read locked; without it the logic stays in RUN. Either way the slip
    runs on to the end, where the bench measures it."""
    band = best_band(params, FREF)
    lock_level = params["fit_vdd"] - LOCK_BELOW_RAIL
    scale = 32 * FREF / band_frequency(params, band, lock_level)
    rail = params["fit_vdd"] - RAIL_MARGIN
    step = (1 - shortfall) * 32 * FREF / (scale * band_frequency(params, band, rail)) - 1
    writes = forced_writes(band, 16)
    control = ENABLE | BAND_FORCE | TRIM_FORCE | (AUTO_RELOCK if relock else 0)
    writes[-1] = (writes[-1][0], CTRL, control)

    def checks(judge):
        step_at = judge.case.scale_at
        before = step_at - 0.1e-6
        judge.check("locked_before_step", judge.value("locked", before) == 1
                    and judge.value("state", before) == RUN, "not locked in RUN before the step")
        vctrl = float(np.interp(before, judge.t, signal(judge.waves, "vctrl")))
        judge.check("lock_setup", abs(vctrl - lock_level) < 0.05,
                    f"vctrl {vctrl:.3f} V before the step, the case is set for {lock_level:.3f} V")
        lol = judge.first_time("lol", 1)
        judge.check("no_lol_before_step", lol is None or lol > step_at, f"lol rose at {lol}")
        fall = judge.next_change("locked", 0, before)
        judge.check("lost_with_lol", fall is not None and lol is not None
                    and fall <= lol <= fall + 3 * 2 / judge.case.fref,
                    f"locked fell at {fall} and lol rose at {lol}")
        if fall is None:
            return
        rise = judge.first_time("locked", 1)
        flags = [flag for flag in ("vc_low", "vc_high")
                 if any(value == 1 and end > rise and start < fall for value, start, end in judge.runs[flag])]
        judge.check("flags_low", not flags, f"{flags} high while locked")
        missed = miss_run_time(judge.cfg_edges, judge.runs["phase_ok"], step_at, judge.t[-1])
        judge.check("lost_on_misses", missed is not None and missed < fall
                    < missed + MISS_REACTION_CYCLES / judge.case.fref,
                    f"locked fell at {fall}, the fourth missed phase_ok in a row was read at {missed}")
        after = [value for value, start, _ in judge.states() if start > fall - OUTPUT_DELAY]
        expected = [BIAS, ACQUIRE] if relock else []
        judge.check("stays_lost", judge.first_time("locked", 1, after=fall) is None and after == expected,
                    f"locked again, or states {[STATE_NAMES.get(state, state) for state in after]} after the "
                    f"loss where {[STATE_NAMES[state] for state in expected]} were expected")
        judge.true_lock()
        judge.railed_setup(-shortfall)
        cycles = np.count_nonzero((judge.ref_edges > step_at) & (judge.ref_edges < fall))
        at_fall = float(np.interp(fall, judge.t, signal(judge.waves, "vctrl")))
        reaction = (fall - missed) * judge.case.fref if missed is not None else np.nan
        print(f"logic: {name}: oscillator scaled {100 * step:+.3f}% at {step_at * 1e6:.3f} us, locked "
              f"fell {cycles} reference cycles later and {reaction:.1f} after the fourth miss, with vctrl "
              f"{vctrl:.3f} V before the step and {at_fall:.3f} V at the fall", file=sys.stderr)
    return Case(name, STEP_AT + (5.5e-6 if relock else 4.5e-6), stimulus_writes=writes, vco_scale=scale,
                scale_step=step, scale_at=STEP_AT, flags_held=("vc_high",), checks=[checks])


def railed_case(params):
    """Locked near the top rail, then railed 0.4% short once the oscillator has stepped. The relock
    must never read locked, though vc_high cannot hold it off."""
    return slip_case("railed_short", params, SHORT, relock=True)


def slow_slip_case(params):
    """Locked near the top rail, then railed 0.1% short: at the rail the phase slips by 6.4 ps a
    reference cycle, and lol must rise all the same."""
    return slip_case("slow_slip", params, SLIP, relock=False)


def cal_fail_case(params):
    band = best_band(params, FREF)

    def checks(judge):
        judge.sequence([IDLE, BIAS, ACQUIRE, CAL, RUN])
        run = judge.state_spans(RUN)
        end = judge.t[-1]
        judge.check("cal_fail_set", judge.value("cal_fail", end) == 1 and judge.value("cal_done", end) == 1,
                    "cal_fail and cal_done must both be set")
        rise = judge.first_time("locked", 1)
        judge.check("still_locked", rise is not None and judge.value("locked", end) == 1
                    and judge.first_time("lol", 1) is None
                    and all(value == 1 for value, start, stop in judge.runs["locked"] if start >= rise),
                    "the clocks must stay locked when CAL fails")
        if run:
            judge.check("middle_code", judge.value("trim", run[0][0] + OUTPUT_DELAY) == 16,
                        "a failed calibration freezes code 16")
        judge.frozen_in_run()
        judge.true_lock()
    return Case("cal_fail", 10.5e-6, stimulus_writes=forced_writes(band), iq_extra=CAL_FAIL_EXTRA,
                checks=[checks])


def chop_recal_case(params):
    """A detector offset of 2 deg: the chopped search must still find the zero error code, and a
    RECAL write must walk the live code one step at a time."""
    band = best_band(params, FREF)
    write = 10e-6
    writes = forced_writes(band) + [(write, CTRL, ENABLE | AUTO_RELOCK | BAND_FORCE | RECAL_BIT)]

    def checks(judge):
        judge.calibrated(det_extra=DET_OFFSET)
        spans = judge.state_spans(RECAL)
        judge.check("recal_entered", len(spans) == 1 and spans[0][0] > write, f"RECAL spans {spans}")
        if not spans:
            return
        start, end = spans[0]
        live = [run for run in judge.runs["trim"] if run[2] > start and run[1] < end + OUTPUT_DELAY]
        judge.check("recal_step", largest_step(live) <= 1,
                    f"live trim steps up to {largest_step(live)} codes in RECAL: {[run[0] for run in live]}")
        final = judge.value("trim", judge.t[-1])
        ideal = ideal_code(judge.params)
        judge.check("recal_code", abs(final - ideal) <= 1.0, f"code {final} after RECAL, zero error at {ideal:.2f}")
        judge.check("recal_done", judge.value("cal_done", judge.t[-1]) == 1
                    and judge.value("cal_fail", judge.t[-1]) == 0
                    and judge.value("state", judge.t[-1]) == RUN, "RECAL did not return to RUN calibrated")
        judge.check("recal_offset_seen", max(abs(run[0] - final) for run in live) >= 2,
                    "the walk never left the final code by 2, so the offset was not seen")
        judge.check("recal_locked", all(value == 1 for value, run_start, run_end in judge.runs["locked"]
                                        if run_end > start), "lock lost in RECAL")
    return Case("chop_recal", 18.5e-6, stimulus_writes=writes, det_extra=DET_OFFSET, checks=[checks])


def force_case(params):
    band = best_band(params, FREF)
    code = FORCED_CODE
    reads = [(3.0e-6, BAND), (3.5e-6, TRIM), (4.0e-6, LOCKCFG), (4.5e-6, STATE)]

    def checks(judge):
        judge.sequence([IDLE, BIAS, ACQUIRE, RUN])
        bias = judge.state_spans(BIAS)
        if bias:
            bands = {value for value, start, end in judge.runs["band"] if end > bias[0][1] + OUTPUT_DELAY}
            judge.check("band_forced", bands == {band}, f"bands {sorted(bands)}, forced {band}")
        codes = {value for value, start, end in judge.runs["trim"] if end > 0.6e-6}
        judge.check("trim_forced", codes == {code}, f"codes {sorted(codes)}, forced {code}")
        expected = {BAND: band, TRIM: code, LOCKCFG: 0xF2, STATE: RUN}
        for time, address in reads:
            value = judge.value("rdata", time + 0.25e-6)
            judge.check(f"read_{address}", value == expected[address],
                        f"register {address} read {value:#x}, expected {expected[address]:#x}")
        judge.lock_within(LOCK_TIME_MAX)
        judge.true_lock()
    return Case("force", 5e-6, stimulus_writes=forced_writes(band, code), reads=reads, checks=[checks])


def reset_cal_case(params):
    band = best_band(params, FREF)
    reset = 5.0e-6
    length = 0.2e-6
    writes = forced_writes(band) + [(reset + length + time, address, data)
                                    for time, address, data in forced_writes(band)]

    def checks(judge):
        judge.check("reset_in_cal", judge.value("state", reset - 20e-9) == CAL, "the reset did not fall in CAL")
        during = reset + OUTPUT_DELAY
        quiet = {"state": IDLE, "band": 8, "trim": 16, "en_cp": 0, "clamp": 0, "det_chop": 0,
                 "locked": 0, "cal_done": 0, "cal_fail": 0}
        wrong = {name: judge.value(name, during) for name, value in quiet.items()
                 if judge.value(name, during) != value}
        judge.check("reset_values", not wrong and judge.en_det_low(reset + OUTPUT_DELAY, reset + length),
                    f"outputs in reset {wrong}")
        after = [value for value, start, _ in judge.states() if start > reset]
        judge.check("restart_sequence", after[:5] == [IDLE, BIAS, ACQUIRE, CAL, RUN],
                    f"states after reset {[STATE_NAMES.get(s, s) for s in after]}")
        judge.check("restart_calibrated", judge.value("cal_done", judge.t[-1]) == 1
                    and judge.value("cal_fail", judge.t[-1]) == 0, "calibration after the reset did not pass")
        code = judge.value("trim", judge.t[-1])
        ideal = ideal_code(judge.params)
        judge.check("restart_code", abs(code - ideal) <= 1.0, f"code {code}, zero error at {ideal:.2f}")
        judge.true_lock()
    return Case("reset_cal", 15.5e-6, stimulus_writes=writes, resets=[(reset, length)], checks=[checks])


def cases(params):
    """Every case of the bench, with its checks."""
    return [cold_start_case("cold_nominal", 0.0),
            cold_start_case("cold_fast", 2e4),
            cold_start_case("cold_slow", -2e4),
            *(acquire_phase_case(params, quarter) for quarter in range(4)),
            timeout_step_case(params, 1),
            timeout_step_case(params, -1),
            bias_startup_case(params),
            relock_case("relock_jump", params, 10.5e-6, 10.5e-6, ref_jump_at=10.5e-6, ref_jump_s=0.5 / FREF),
            relock_case("relock_stop", params, 10.5e-6, 11.5e-6, ref_stop_at=10.5e-6, ref_stop_s=1e-6),
            railed_case(params),
            slow_slip_case(params),
            cal_fail_case(params),
            chop_recal_case(params),
            force_case(params),
            reset_cal_case(params)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    broken = []

    try:
        print(f"unknown_outputs = {reset_test(folder)}")
    except BenchError as error:
        broken.append(str(error))
        print(f"logic: {error}", file=sys.stderr)
    sys.stdout.flush()

    unit_checks, unit_failures, unit_errors = unit_benches(folder)
    broken += unit_errors

    params = design_values()
    if abs(params.get("fit_vdd", 0.0) - vdd) > 1e-6:
        raise BenchError(f"the design values are for {params.get('fit_vdd')} V, the bench runs at {vdd} V")
    if not LIBRARY.is_file():
        raise BenchError(f"no d_cosim library {LIBRARY}: run make cosim")

    # runs in parallel, judged in case order
    bench_cases = cases(params)
    pool = ThreadPoolExecutor(max_workers=workers(CASE_WORKERS))
    try:
        runs = [pool.submit(simulate_case, folder, case, params, vdd) for case in bench_cases]
        failures, checks, ran = judge_cases(bench_cases, runs, params, vdd)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    failures = unit_failures + failures
    checks += unit_checks

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: {ran} cases ran, CPU of the runs {cpu.ru_utime + cpu.ru_stime:.0f} s", file=sys.stderr)
    print(f"failures = {len(failures)}")
    print(f"cases = {ran}")
    print(f"checks = {checks}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    if broken:
        sys.exit("logic: " + "; ".join(broken))


def judge_cases(bench_cases, runs, params, vdd):
    """Checks of every case in order, from its finished run; a run that failed is one failure."""
    failures, checks, ran = [], 0, 0
    for case, run in zip(bench_cases, runs):
        judge = None
        try:
            waves = case_waves(run.result())
            judge = Judge(case, waves, params, vdd)
            for check in case.checks:
                check(judge)
        except BenchError as error:
            # The checks made before the one that could not run still count
            if judge is not None:
                checks += judge.count
                failures += judge.failures
            failures.append(f"{case.name}.run")
            checks += 1
            print(f"logic: FAIL {case.name}.run: {error}", file=sys.stderr)
            continue
        ran += 1
        checks += judge.count
        failures += judge.failures
    return failures, checks, ran


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        sys.exit(f"logic: {error}")
