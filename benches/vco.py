#!/usr/bin/env python3
"""VCO bench and the VCO measurements that the model fit uses."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from measure import crossings, read_wrdata  # noqa: E402
from parts import workers  # noqa: E402

ROOT = HERE.parent
VCO = ROOT / "circuits" / "vco.spice"
POINT_DECK = HERE / "vco.sp"
STARTUP_DECK = HERE / "vco_startup.sp"

BANDS = 16
TARGET_LOW = 4.90e9
TARGET_HIGH = 5.10e9
WINDOW_LOW = 0.35
WINDOW_TOP_MARGIN = 0.45
KVCO_STEP = 0.1
Q_NOMINAL = 11
Q_STARTUP = 10

STEP = 4e-12
KICK = 20e-3
MIN_AMPLITUDE = 0.1
MIN_EDGES = 10
DRIFT_LIMIT = 0.2e6

# Run lengths of a tuning point. Each point starts from the loops' state at the end of
# the point before, one control step or one band away, and its varactor bias settles
# from the operating point before the two windows. The first point starts from rough
# values. At ff and -40 C a few points need a third, longer rerun.
POINT_STOP = 16e-9
POINT_WINDOW = 3e-9
LEAD_STOP = 40e-9
RETRY_STOPS = (24e-9, 36e-9, 48e-9)
END_AVERAGE = 2e-9
ABORT_SHIFTS = (0.1e-9, 4e-9)

# vco_settled_nodes
SETTLE_STOP = 160e-9
SETTLE_WINDOW = 8e-9
SETTLE_AVERAGE = 5e-9

# Settled-frequency start-up for the fit. At ss and ff the frequency creeps for 200 to
# 300 ns after the tank starts, and a run that ends unsettled is repeated at twice its length.
STARTUP_BAND = 7
STARTUP_STOP = 450e-9
CREEP_LIMIT = DRIFT_LIMIT / 4
STARTUP_EDGE = 1e-9
STARTUP_WINDOW = 10

# Tank start-up cases of the benches, judged on the swing in one fixed run
SWING_STOP = 400e-9
SWING_BLOCK = 1e-9
SWING_TOLERANCE = 0.1
SWING_FINAL_SPAN = 20e-9
SWING_HOLD = 40e-9
SWING_CREEP = SWING_TOLERANCE / 4

# vco_table
TABLE_CHAINS = 4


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
    """Raises on an ngspice error in a run's log; an abort counts only away from every stop time."""
    at_stop = False
    for line in text.splitlines():
        lowered = line.lower()
        # The varactor model's cosh overflows while Newton tries wild voltages in an
        # operating point; the solve goes on to converge, so that message alone is kept.
        if "out of range for cosh" in lowered:
            continue
        last = LAST_STEP.search(lowered)
        if last:
            time = float(last[1])
            at_stop = any(abs(time - stop) <= LAST_STEP_TOLERANCE * stop for stop in stops)
            if not at_stop:
                raise Aborted(f"ngspice reported '{line.strip()}' on {name}")
            continue
        if "aborted" in lowered:
            if at_stop:
                at_stop = False
                continue
            raise Aborted(f"ngspice reported '{line.strip()}' on {name}")
        if lowered.startswith("error") or "simulation interrupted" in lowered:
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
    return {"ctap": 1.0, "vgb": 0.6, "ctl": vdd - 0.6, "ci": vdd - 0.6, "peak": 0.42 * vdd}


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

def chain(bands, controls):
    """Every control of one band, then the next band back along the controls."""
    order = []
    for position, band in enumerate(bands):
        sweep = range(len(controls)) if position % 2 == 0 else reversed(range(len(controls)))
        order += [(band, index) for index in sweep]
    return order


def measure_points(folder, vdd, bands, controls, q=Q_NOMINAL):
    """Frequency (Hz), early-late drift (Hz) and swing (V) of every band at every control."""
    folder = Path(folder)
    bands = list(bands)
    points = []
    for position, (band, index) in enumerate(chain(bands, controls)):
        name = f"b{band:02d}_c{index}"
        if position == 0:
            points.append(make_point(name, band, controls[index], 2, LEAD_STOP, q, rough_presets(vdd)))
        else:
            points.append(make_point(name, band, controls[index], 1, POINT_STOP, q))
    waves = run_points(folder, vdd, points, "points")

    # Points that moved between their windows run again from their own end state, for
    # longer each time, a fixed number of times at most.
    results = {}
    for point in points:
        results[point["name"]] = early_late(waves[point["name"]],
                                            f"band {point['band']} at {point['control']:.3f} V")
    retries = 0
    for attempt, stop in enumerate(RETRY_STOPS):
        retry = []
        for point in points:
            f_early, f_late, _ = results[point["name"]]
            if abs(f_late - f_early) > DRIFT_LIMIT:
                retry.append(make_point(point["name"], point["band"], point["control"], 2, stop, q,
                                        end_state(waves[point["name"]])))
        if not retry:
            break
        retries += len(retry)
        waves.update(run_points(folder, vdd, retry, f"retry{attempt + 1}"))
        for point in retry:
            results[point["name"]] = early_late(waves[point["name"]],
                                                f"band {point['band']} at {point['control']:.3f} V")

    freq = np.zeros((len(bands), len(controls)))
    drift = np.zeros_like(freq)
    swing = np.zeros_like(freq)
    for row, band in enumerate(bands):
        for index, control in enumerate(controls):
            f_early, f_late, amplitude = results[f"b{band:02d}_c{index}"]
            freq[row, index] = f_late
            drift[row, index] = f_late - f_early
            swing[row, index] = amplitude
    return freq, drift, swing, retries


def check_drift(bands, controls, drift):
    for row, band in enumerate(bands):
        for index, control in enumerate(controls):
            if abs(drift[row, index]) > DRIFT_LIMIT:
                raise ValueError(f"band {band} at {control:.3f} V moved {drift[row, index] / 1e6:.3f} MHz "
                                 f"between its early and late windows")


def split_bands(bands, count=TABLE_CHAINS):
    """Neighbouring bands in count runs of near equal length."""
    bands = list(bands)
    count = min(count, len(bands))
    size, extra = divmod(len(bands), count)
    runs, start = [], 0
    for index in range(count):
        stop = start + size + (1 if index < extra else 0)
        runs.append(bands[start:stop])
        start = stop
    return runs


def vco_table(folder, vdd, controls, bands=range(BANDS), name="vco_table"):
    """VCO frequency (Hz, at the taps) of each band at each control voltage."""
    bands = list(bands)
    controls = list(controls)
    folder = Path(folder) / name
    runs = split_bands(bands)

    # one ngspice chain a run of bands, each in its own folder
    def measure(index):
        return measure_points(folder / f"chain{index}", vdd, runs[index], controls)

    with ThreadPoolExecutor(max_workers=workers(len(runs))) as pool:
        results = list(pool.map(measure, range(len(runs))))
    freq = np.vstack([result[0] for result in results])
    drift = np.vstack([result[1] for result in results])

    # The fit reads the tap swing and slow nodes of each band's points from here.
    for index, run in enumerate(runs):
        for band in run:
            for control in range(len(controls)):
                name = f"b{band:02d}_c{control}.txt"
                shutil.copyfile(folder / f"chain{index}" / name, folder / name)

    check_drift(bands, controls, drift)
    return freq


# settled state for a preset of the whole loop

def vco_settled_nodes(folder, vdd, band, vctrl):
    """Settled voltages of the slow nodes inside the vco instance, and the settled frequency."""
    folder = Path(folder) / "vco_settled"
    point = make_point(f"settle_b{band:02d}", band, vctrl, 2, SETTLE_STOP, values=rough_presets(vdd),
                       window=SETTLE_WINDOW)
    point["nodes"] = 1
    waves = run_points(folder, vdd, [point], "settle")
    f_early, f_late, _ = early_late(waves[point["name"]], f"band {band} at {vctrl:.3f} V")
    if abs(f_late - f_early) > DRIFT_LIMIT:
        raise ValueError(f"band {band} at {vctrl:.3f} V still moves {abs(f_late - f_early) / 1e6:.3f} MHz "
                         f"after {SETTLE_STOP * 1e9:.0f} ns")
    record = read_wrdata(folder / f"{point['name']}_nodes.txt")
    nodes = {}
    for column in record:
        if column.startswith("v(xvco.") and column.endswith(")"):
            nodes[column[len("v(xvco."):-1]] = end_average(record, column, SETTLE_AVERAGE)
    if "ctap" not in nodes or "xcore.vgb" not in nodes:
        raise ValueError(f"settled nodes missing from {folder}")
    return nodes, f_late


# start-up from enable

def startup_record(folder, vdd, band, control, q, stop=STARTUP_STOP, name="startup"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_setup(folder)
    levels = band_levels(band, vdd)
    lines = [".control"]
    lines += [f"set startup_band{bit} = {levels[bit]:g}" for bit in range(4)]
    lines += [f"set startup_control = {control:.5f}", f"set startup_q = {q:g}",
              f"set startup_step = {STEP:g}", f"set startup_stop = {stop:g}", ".endc"]
    (folder / "startup.spice").write_text("\n".join(lines) + "\n")
    (folder / "startup.txt").unlink(missing_ok=True)
    run_deck(folder, STARTUP_DECK, name)
    return read_wrdata(folder / "startup.txt")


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


def settled_startup(folder, vdd, band, control, q, stop=STARTUP_STOP, name="startup"):
    """Start-up run from enable, repeated at twice the length if the tank has not started
    or settled: (waves, seconds, final frequency), seconds None if it never starts."""
    for length in (stop, 2 * stop):
        last = length > stop
        waves = startup_record(folder, vdd, band, control, q, length, name)
        if final_swing(waves) < MIN_AMPLITUDE:
            if last:
                return waves, None, None
            continue
        try:
            seconds, final = settling_from_enable(waves)
        except Unsettled:
            if last:
                raise
            continue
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
                hold=SWING_HOLD):
    """Seconds from the enable edge until the swing stays within tolerance of its final
    level, and that level; None for the seconds if the tank has not got there by the end
    or its swing still grows between the last two windows."""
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


def startup_case(folder, vdd, band, control, q, stop=SWING_STOP):
    """Tank start from enable at one band and control: (ok, seconds, final swing)."""
    waves = startup_record(folder, vdd, band, control, q, stop, f"startup_b{band:02d}")
    seconds, final = swing_start(waves)
    if seconds is None:
        return 0, float("nan"), final
    return 1, seconds, final


# bench

def tuning_figures(freq, controls, swing):
    low, above_low, below, above, below_top, top = (freq[:, i] for i in range(6))
    step = controls[1] - controls[0]
    centre_f = 0.5 * (below + above)
    kvco = (above - below) / (controls[3] - controls[2])
    kvco_low = (above_low - low) / step
    kvco_top = (top - below_top) / (controls[5] - controls[4])
    overlap = top[1:] - low[:-1]
    lock = (top >= TARGET_LOW) & (low <= TARGET_HIGH)
    if not lock.any():
        raise ValueError("no band reaches the 4.90 to 5.10 GHz span")

    figures = {
        "fmin_ghz": freq.min() / 1e9,
        "fmax_ghz": freq.max() / 1e9,
        "fmin_band": int(np.argmin(low)),
        "overlap_min_mhz": overlap.min() / 1e6,
        "reach_up_mhz": (top - centre_f).min() / 1e6,
        "reach_down_mhz": (centre_f - low).min() / 1e6,
        "reach_up_lock_mhz": (top - centre_f)[lock].min() / 1e6,
        "reach_down_lock_mhz": (centre_f - low)[lock].min() / 1e6,
        "kvco_min_mhz_per_v": kvco.min() / 1e6,
        "kvco_max_mhz_per_v": kvco.max() / 1e6,
        "kvco_low_min_mhz_per_v": kvco_low.min() / 1e6,
        "kvco_low_max_mhz_per_v": kvco_low.max() / 1e6,
        "kvco_top_min_mhz_per_v": kvco_top.min() / 1e6,
        "kvco_top_max_mhz_per_v": kvco_top.max() / 1e6,
        "step_max_mhz": (centre_f[:-1] - centre_f[1:]).max() / 1e6,
        "swing_min_v": swing.min(),
        "swing_max_v": swing.max(),
    }
    for band in range(len(freq)):
        figures[f"fcentre_b{band}_ghz"] = centre_f[band] / 1e9
        figures[f"flow_b{band}_ghz"] = low[band] / 1e9
        figures[f"fhigh_b{band}_ghz"] = top[band] / 1e9
        figures[f"kvco_b{band}_mhz_per_v"] = kvco[band] / 1e6
        figures[f"kvco_low_b{band}_mhz_per_v"] = kvco_low[band] / 1e6
        figures[f"kvco_top_b{band}_mhz_per_v"] = kvco_top[band] / 1e6
    return figures


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)

    low, centre, top = window(vdd)
    controls = [low, low + KVCO_STEP, centre - KVCO_STEP / 2, centre + KVCO_STEP / 2,
                top - KVCO_STEP, top]
    bands = list(range(BANDS))
    freq, drift, swing, retries = measure_points(folder, vdd, bands, controls)
    check_drift(bands, controls, drift)
    figures = tuning_figures(freq, controls, swing)
    figures["drift_max_mhz"] = np.abs(drift).max() / 1e6
    figures["points_rerun"] = retries

    # start-up from enable with Q at its low end: the highest band at the window
    # bottom (least gm margin) and band 0 at the window top (largest swing)
    for name, band, control in (("startup", BANDS - 1, low), ("startup_b0", 0, top)):
        ok, seconds, final = startup_case(folder / name, vdd, band, control, Q_STARTUP)
        figures[f"{name}_ok"] = ok
        figures[f"{name}_swing_v"] = final
        if ok:
            figures[f"{name}_ns"] = seconds * 1e9

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"vco: {error}")
