"""Transistor loop benches: the settling run on the fitted oscillator, and the whole transistor loop
started in lock with a reference phase step (ten cycles at every corner, until settled at typical)."""

import os
import resource
import subprocess
import sys
from time import sleep
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from measure import (control_window, correction_sign, crossings, edge_count, lock_figures,  # noqa: E402
                     phase_error, read_wrdata, response_error, settling_time, step_response, supply_power,
                     LOCK_CYCLES, LOCK_PP_LIMIT)
from parts import Part  # noqa: E402

ROOT = HERE.parent
REF_PERIOD = 6.4e-9
TARGET = 5.0e9
TRIM = 16

# Reference phase step, ahead, for the ten cycles and the whole loop, and the settling tolerance
STEP = 100e-12
SETTLE_TOLERANCE = 10e-12
TEN = 10

# Settling run: vctrl starts at the clamp level, as ACQUIRE leaves it, with the reference 0.5 ns ahead
# of the feedback. It pauses after SETTLE_CYCLES, the first count at which the lock window is there,
# and goes on by SETTLE_CHECK_CYCLES while the error has not settled or the last LOCK_CYCLES do not
# read locked, to SETTLE_MAX_CYCLES at most, since the lock point can sit 0.2 V from the clamp level
# (ss). A pause skips the counts whose lock window would still hold two edges further apart than the
# lock rule's peak to peak (earliest_lock), so the long settling at ss takes few pauses.
SETTLE_ERROR = 0.5e-9
SETTLE_FB_EDGE = 3e-9
SETTLE_CYCLES = LOCK_CYCLES
SETTLE_CHECK_CYCLES = 2
SETTLE_MAX_CYCLES = 320

# Start in lock. The oscillator's slow nodes come from two settled points of the VCO bench around the
# lock point, interpolated, since they follow vctrl and take about 100 ns to settle. Chain passes of the
# whole deck with the pump off give the frequency and the feedback edges: the first also finds how far
# vctrl moves as the tank starts (the varactors' mean charge moves with the swing), which the later
# passes make good, and vctrl is retuned on the local slope while the frequency is off by more than
# RETUNE_PPM, with CHAIN_PASSES passes at most. The locked run places the reference on the last pass's
# feedback edges.
LIFT_WINDOW = (0.5e-9, 2e-9)
# The tank starts from a small kick, and its centre tap and the slice bias settle over about 60 ns
# at tt (note 760), so the first pass runs 80 ns and is judged on its last 10 ns. The passes after
# it and the locked run start from the first pass's end state (its means over END_SPAN), retuned,
# and run START_PASS, judged on their last 10 ns. The reference of the locked run meets the last
# REF_EDGES feedback edges of the last pass, so the run is in lock while the start settles, and is
# stepped one period after the last of them. A start shorter than about 50 ns moves the ten-cycle
# figures: the pump, on in the locked run only, walks the phase error by about -0.3 ps a cycle
# before the step (note 831).
CHAIN_PASS = 80e-9
START_PASS = 50e-9
END_SPAN = REF_PERIOD
REF_EDGES = 12
CHAIN_PASSES = 3
FREQUENCY_WINDOW = 10e-9
RETUNE_PPM = 20.0
MIN_SLOPE_SPAN = 0.015
TANK_KICK = 0.02

# The locked run's reference meets the last pass's feedback edges less the phase detector and pump's
# static offset at the lock point, where they put no net charge into the filter, so that the pump,
# off in the passes and on in the locked run, leaves vctrl where the passes had it (note 900). The
# offset is measured in the bench's own folder on the phase detector, lock detector, pump and filter
# (the lock detector bench's offset deck) beside the chain passes.
OFFSET_FOLDER = "lock_offset"

# Slow nodes that the first pass hands on (note 830). The pump is off in the passes and on in the
# locked run, so its nodes are left to the operating point, as are the bias cell's, which stay at
# theirs, and the monitor's and the dividers', which follow vctrl and the tank within a few ns.
CORE_NODES = ["vgb", "ctl", "ci", "peak", "level", "comp", "ota_d", "sense", "ref", "vg", "vh",
              "gate_p", "gate_n", "dg_p", "dg_n"]
END_NODES = (["vctrl", "xtop.xfilter.zero", "xtop.xvco.ctap"]
             + [f"xtop.xvco.xcore.{node}" for node in CORE_NODES]
             + [f"xtop.xvco.xvaractor.{node}" for node in ("local", "bias_low", "well_low")]
             + [f"xtop.xvco.xvaractor.slice_{side}{index}" for side in "pn" for index in range(1, 5)]
             + [f"xtop.xvco.xbank.drain_{side}{bit}" for side in "pn" for bit in range(4)]
             + [f"xtop.xdet.{node}" for node in ("bias_lower", "bias_upper", "replica_tail")])

# Whole loop: the run first pauses where the fitted model has settled within SETTLE_TOLERANCE and held
# lock over LOCK_CYCLES, plus a margin. The transistors can settle more slowly than the model (the
# varactor bias lags vctrl), so the run goes on by LOOP_CHECK_CYCLES at a time until their own error
# has settled and their last LOCK_CYCLES read locked, or MAX_CYCLES after the step (about 20 CPU
# minutes).
MODEL_CYCLES = 160
RUN_MARGIN = 8
LOOP_CHECK_CYCLES = 4
MAX_CYCLES = 130

# Drift of the phase error before the step, over DRIFT_CYCLES cycles. Above DRIFT_LIMIT the settle
# bench subtracts a twin run without the step from its ten cycles.
DRIFT_CYCLES = 4
DRIFT_LIMIT = 0.1e-12


def fail(message):
    raise ValueError(message)


# lock point from the fitted table

def lock_point(params, vdd, target=TARGET):
    """The band whose fitted curve (as the model has it, loopgain.vco_point) meets the target nearest
    the window centre, its vctrl there and the local tuning slope (Hz/V)."""
    import loopgain

    low, centre, high = (params[f"fit_win_{end}"] for end in ("lo", "mid", "hi"))
    best = None
    # a lock-band fit has chosen its band from the centres, and holds that band's curve alone
    bands = [int(params["fit_lock_band"])] if "fit_lock_band" in params else range(16)
    for band in bands:
        for start, stop in ((low, centre), (centre, high)):
            below = loopgain.vco_point(params, band, start)[0] - target
            above = loopgain.vco_point(params, band, stop)[0] - target
            if below * above > 0 or below == above:
                continue
            # bisection: the curve is monotonic within each half of the window
            for _ in range(60):
                middle = 0.5 * (start + stop)
                error = loopgain.vco_point(params, band, middle)[0] - target
                if (error < 0) == (below < 0):
                    start, below = middle, error
                else:
                    stop = middle
            vctrl = 0.5 * (start + stop)
            slope = loopgain.vco_point(params, band, vctrl)[1]
            # nearer by more than the bisection's rounding; on a tie the lower band stays
            if best is None or abs(vctrl - centre) < abs(best[1] - centre) - 1e-9:
                best = (band, vctrl, slope)
    if best is None:
        fail(f"no band of the fitted table reaches {target * 1e-9:.3f} GHz inside the window")
    return best


# runs

def band_bits(band):
    return {f"band{bit}": band >> bit & 1 for bit in range(4)}


def trim_bits(code):
    return {f"trim{bit}": code >> bit & 1 for bit in range(5)}


def setup_text(folder, with_model):
    lines = ["* run set-up", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    if with_model:
        fitted = folder / "fit.spice"
        oscillator = "vcodiv_lock.spice" if "fit_lock_band=" in fitted.read_text() else "vcodiv.spice"
        lines += [f'.include "{fitted}"', f'.include "{ROOT / "model" / oscillator}"',
                  ".control", f"pre_osdi {ROOT / 'build' / 'osdi' / 'vcodiv.osdi'}", ".endc"]
    else:
        lines += [f'.include "{ROOT / "circuits" / "vco.spice"}"', f'.include "{ROOT / "circuits" / "pll_top.spice"}"']
    return "\n".join(lines) + "\n"


def failed_lines(log):
    output = log.read_text(errors="replace") if log.exists() else ""
    return [line.strip() for line in output.splitlines()
            if line.lstrip().lower().startswith("error") or "timestep too small" in line.lower()
            or "aborted" in line.lower() or "out of range" in line.lower() or "y/n" in line.lower()
            or "cannot compute" in line.lower()]


def wait_with_cpu(process):
    """Exit code and CPU seconds of one child. Its own usage is read, since the bench's children's
    total also takes in bench parts that end and are reaped while the run goes on."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


class Runner:
    """Runs the bench decks, each in its own folder under the bench's run folder, and keeps their CPU."""

    def __init__(self, folder):
        self.folder = folder
        self.cpu = {}

    def prepare(self, deck, name, case, presets, stop=None, record=()):
        where = self.folder / name
        where.mkdir(parents=True, exist_ok=True)
        (where / "setup.spice").write_text(setup_text(self.folder, deck == "settle.sp"))
        (where / "case.spice").write_text("* run parameters\n" + "".join(
            f".param {key}={value:.12g}\n" for key, value in case.items()))
        (where / "presets.spice").write_text("* presets\n" + "".join(
            f".ic v({node})={value:.6f}\n" for node, value in presets.items()))
        (where / "stops.spice").write_text("* breakpoint\n" + (
            "" if stop is None else f".control\nstop when time > {stop:.6e}\n.endc\n"))
        (where / "record.spice").write_text("* recorded nodes\n" + (
            f".control\nset record_vectors = ( {' '.join(record)} )\n.endc\n" if record else ""))
        for old in [where / "waves.txt", where / "record.txt", *where.glob("stop*.done")]:
            old.unlink(missing_ok=True)
        return where

    def finish(self, name, where, returncode, cpu):
        self.cpu[name] = cpu
        print(f"{name}_cpu_s = {self.cpu[name]:.1f}")

        failed = failed_lines(where / "ngspice.log")
        if returncode or failed:
            fail(f"ngspice failed in {name}: {failed[:2] or returncode}; see {where / 'ngspice.log'}")
        return read_wrdata(where / "waves.txt")

    def run(self, deck, name, case, presets, record=()):
        where = self.prepare(deck, name, case, presets, record=record)
        with open(where / "ngspice.log", "w") as log:
            spice = subprocess.Popen(["ngspice", "-b", str(HERE / deck)], stdout=log, stderr=subprocess.STDOUT,
                                     cwd=where)
            returncode, cpu = wait_with_cpu(spice)
        return self.finish(name, where, returncode, cpu)

    def run_until(self, deck, name, case, presets, first_stop, next_stop):
        """Runs the deck in ngspice's pipe mode, pausing at first_stop to read the waveforms so far.
        next_stop(waves) gives the next pause, or None to end the run there."""
        where = self.prepare(deck, name, case, presets, first_stop)
        with open(where / "ngspice.log", "w") as log:
            spice = subprocess.Popen(["ngspice", "-p", str(HERE / deck)], stdin=subprocess.PIPE, stdout=log,
                                     stderr=subprocess.STDOUT, cwd=where, text=True)
            pause, reached = 1, 0.0
            command = "shell touch stop1.done\n"
            while True:
                spice.stdin.write(command)
                spice.stdin.flush()
                marker = where / f"stop{pause}.done"
                # In pipe mode a question (such as whether to run on after a parameter error) would
                # take the next command as its answer, so the log is watched while ngspice runs.
                while not marker.exists() and spice.poll() is None and not failed_lines(where / "ngspice.log"):
                    sleep(1.0)
                if not marker.exists():
                    break
                waves = read_wrdata(where / "waves.txt")
                if waves["time"][-1] <= reached:
                    break
                reached = waves["time"][-1]
                stop = next_stop(waves)
                if stop is None or stop > case["tstop"]:
                    break
                pause += 1
                command = (f"delete all\nstop when time > {stop:.6e}\nresume\nwrdata waves.txt $wave_vectors\n"
                           f"shell touch stop{pause}.done\n")
            if spice.poll() is None and failed_lines(where / "ngspice.log"):
                spice.kill()
            elif spice.poll() is None:
                spice.stdin.write("quit\n")
                spice.stdin.close()
            returncode, cpu = wait_with_cpu(spice)
        return self.finish(name, where, returncode, cpu)

    def print_cpu(self):
        print(f"runs_cpu_s = {sum(self.cpu.values()):.1f}")
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"bench_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
        # whole bench: the fit, every run and part, and this process's own reading of the waves
        own = resource.getrusage(resource.RUSAGE_SELF)
        print(f"cpu_s = {used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime:.1f}")


def edges_of(waves, name, vdd):
    return crossings(waves["time"], waves[name], vdd / 2)


def tank_frequency(waves, start, stop):
    time = waves["time"]
    differential = waves["v(xtop.tap_p)"] - waves["v(xtop.tap_n)"]
    edges = crossings(time, differential, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 10:
        fail(f"the tank gave {len(edges)} rising crossings in [{start * 1e9:.1f}, {stop * 1e9:.1f}] ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# settling run

def settling_run(runner, folder, vdd, params, band):
    """Fitted oscillator and dividers, every other block as transistors, from the clamp level with the
    reference ahead by SETTLE_ERROR, until settled and locked (SETTLE_CYCLES to SETTLE_MAX_CYCLES)."""
    start = params["fit_vclamp"]
    fb_phase = -360.0 * SETTLE_FB_EDGE / REF_PERIOD
    ref_edge = SETTLE_FB_EDGE - SETTLE_ERROR

    def stop_after(count):
        return ref_edge + count * REF_PERIOD + REF_PERIOD / 4

    case = dict(supply=vdd, **band_bits(band), ref_edge=ref_edge, ref_start=ref_edge - REF_PERIOD / 4,
                fb_phase=fb_phase, tstop=stop_after(SETTLE_MAX_CYCLES))
    presets = {"vctrl": start, "xfilter.zero": start, "xpfd.rst_b": 0.0}
    run_to = [SETTLE_CYCLES]

    def next_stop(waves):
        if run_to[0] >= SETTLE_MAX_CYCLES or not still_settling(waves, ref_edge, vdd):
            return None
        edge_times, errors = phase_error(waves["time"], waves["v(ref)"], waves["v(fb)"], vdd / 2, vdd / 2)
        earliest = earliest_lock(edge_times, errors, ref_edge)
        run_to[0] = min(max(run_to[0] + SETTLE_CHECK_CYCLES, earliest), SETTLE_MAX_CYCLES)
        return stop_after(run_to[0])

    waves = runner.run_until("settle.sp", "settling", case, presets, stop_after(SETTLE_CYCLES), next_stop)
    print(f"settle_cycles = {run_to[0]}")

    time, ref, fb, vctrl = waves["time"], waves["v(ref)"], waves["v(fb)"], waves["v(vctrl)"]
    half = vdd / 2
    figures = lock_figures(time, ref, fb, half, half, vctrl, vdd)
    edge_times, errors = phase_error(time, ref, fb, half, half)
    print(f"settle_start_v = {start:.4f}")
    print(f"settle_start_error_ps = {errors[0] * 1e12:.1f}")
    print(f"settled = {figures['locked']}")
    print(f"settle_pp_ps = {figures['pp_s'] * 1e12:.3f}")
    print(f"settle_ppm = {figures['ppm']:.3f}")
    print(f"settle_vctrl_v = {vctrl[time >= time[-1] - LOCK_CYCLES * REF_PERIOD].mean():.4f}")
    print(f"settle_final_error_ps = {errors[-20:].mean() * 1e12:.2f}")
    try:
        print(f"settle_time_ns = {settling_time(edge_times - edge_times[0], errors, SETTLE_TOLERANCE) * 1e9:.1f}")
    except ValueError as error:
        print(f"transistor: no settling time in the settling run: {error}", file=sys.stderr)
    return figures["locked"]


def settling_part(folder, vdd, params, band):
    """The settling run in a process of its own: its runs' CPU."""
    runner = Runner(folder)
    settling_run(runner, folder, vdd, params, band)
    return runner.cpu


# whole transistor loop started in lock

def end_state(record, span=END_SPAN):
    """Each node's mean over the last `span` of a pass's record (wrdata columns v(NODE)), weighted by
    time, by node name."""
    time = np.asarray(record["time"], dtype=float)
    if len(time) < 2 or time[-1] - time[0] < span:
        fail(f"a record of {(time[-1] - time[0]) * 1e9:.2f} ns is shorter than its end span "
             f"of {span * 1e9:.2f} ns")
    keep = time >= time[-1] - span
    if np.count_nonzero(keep) < 2:
        fail(f"fewer than two points in the last {span * 1e9:.2f} ns of the record")
    width = time[keep][-1] - time[keep][0]
    state = {}
    for column, values in record.items():
        if column == "time":
            continue
        if not (column.startswith("v(") and column.endswith(")")):
            fail(f"the record's column {column} is not a node voltage")
        state[column[2:-1]] = float(np.trapezoid(np.asarray(values, dtype=float)[keep], time[keep]) / width)
    return state


def kicked_nodes(band):
    """The tank's AC-coupled nodes, each with the sign of the tap that it follows: the varactor
    slices, the pair's gates, the peak detector's gates and the drains of the bank's open switches."""
    signs = {f"xtop.xvco.xvaractor.slice_{side}{index}": sign for side, sign in (("p", 1), ("n", -1))
             for index in range(1, 5)}
    signs.update({"xtop.xvco.xcore.gate_n": 1, "xtop.xvco.xcore.gate_p": -1,
                  "xtop.xvco.xcore.dg_p": 1, "xtop.xvco.xcore.dg_n": -1})
    for bit in range(4):
        if not band >> bit & 1:
            signs.update({f"xtop.xvco.xbank.drain_p{bit}": 1, f"xtop.xvco.xbank.drain_n{bit}": -1})
    return signs


def retuned(end, change, lift, follows=None, kicks=None, kick=TANK_KICK):
    """Presets for a pass from another pass's end state, with vctrl `change` away from it: vctrl (less
    the lift of the tank's start) and the filter's zero node moved by the change, each node of
    `follows` by its own move, the phase detector's reset held, and the tank kicked about its centre
    tap with each node of `kicks` moved by the kick with the sign of its tap."""
    presets = dict(end)
    for node, move in (follows or {}).items():
        if node not in presets:
            fail(f"the end state has no node {node} to move with vctrl")
        presets[node] += move
    for node in ("vctrl", "xtop.xfilter.zero", "xtop.xvco.ctap"):
        if node not in presets:
            fail(f"the end state has no node {node}")
    presets["vctrl"] += change - lift
    presets["xtop.xfilter.zero"] += change
    for node, sign in (kicks or {}).items():
        if node not in presets:
            fail(f"the end state has no node {node} to kick")
        presets[node] += sign * kick
    ctap = presets["xtop.xvco.ctap"]
    presets.update({"xtop.xpfd.rst_b": 0.0, "xtop.tap_p": ctap + kick, "xtop.tap_n": ctap - kick})
    return presets


def start_in_lock(runner, folder, vdd, band, fitted, slope):
    """Presets that start the whole transistor deck in lock, the feedback edges that they give with the
    pump off, and vctrl."""
    import vco

    base = dict(supply=vdd, **band_bits(band), **trim_bits(TRIM), cp_on=0, ref_on=0)
    first_nodes, first_hz = vco.vco_settled_nodes(folder, vdd, band, fitted)
    print(f"lock_vco_first_mhz = {first_hz * 1e-6:.3f}")

    def presets(control, lift, nodes):
        values = {f"xtop.xvco.{node}": value for node, value in nodes.items()}
        ctap = nodes.get("ctap", vdd / 2)
        values.update({"vctrl": control - lift, "xtop.xfilter.zero": control, "xtop.xpfd.rst_b": 0.0,
                       "xtop.tap_p": ctap + TANK_KICK, "xtop.tap_n": ctap - TANK_KICK})
        return values

    def chain(name, values, stop, record=()):
        waves = runner.run("loop.sp", name, dict(base, tstop=stop), values, record=record)
        frequency = tank_frequency(waves, stop - FREQUENCY_WINDOW, stop)
        print(f"{name}_ppm = {(frequency / TARGET - 1) * 1e6:.1f}")
        return waves, frequency

    # First pass at the fitted lock point: the lift of vctrl as the tank starts, the whole deck's
    # frequency against the VCO bench's, and the end state for the passes after it
    waves, frequency = chain("lock_chain1", presets(fitted, 0.0, first_nodes), CHAIN_PASS,
                             record=[f"v({node})" for node in END_NODES])
    end = end_state(read_wrdata(runner.folder / "lock_chain1" / "record.txt"))
    window = (waves["time"] >= LIFT_WINDOW[0]) & (waves["time"] <= LIFT_WINDOW[1])
    lift = waves["v(vctrl)"][window].mean() - fitted
    offset = frequency - first_hz
    # The later passes are judged START_PASS after their own kick, where the first pass still ran
    # tens of ppm above its end, so the retune aims the first pass's frequency at that time
    aimed = tank_frequency(waves, START_PASS - FREQUENCY_WINDOW, START_PASS)
    print(f"lock_chain1_start_ppm = {(aimed / TARGET - 1) * 1e6:.1f}")
    print(f"lock_start_lift_mv = {lift * 1e3:.2f}")
    print(f"lock_deck_offset_ppm = {offset / TARGET * 1e6:.1f}")

    # A second settled point of the VCO bench gives the local slope, and the slow nodes in between
    step = (TARGET - frequency) / slope
    second = fitted + np.sign(step or 1.0) * max(abs(step), MIN_SLOPE_SPAN)
    second_nodes, second_hz = vco.vco_settled_nodes(folder, vdd, band, second)
    local = (second_hz - first_hz) / (second - fitted)
    if not local > 0 and not local < 0:
        fail(f"no tuning slope between {fitted:.4f} and {second:.4f} V in band {band}")
    print(f"lock_vco_second_mhz = {second_hz * 1e-6:.3f}")
    print(f"lock_local_slope_mhz_per_v = {local * 1e-6:.1f}")

    def nodes_at(control):
        share = (control - fitted) / (second - fitted)
        return {node: value + share * (second_nodes[node] - value) for node, value in first_nodes.items()
                if node in second_nodes}

    # Later passes and the locked run from the first pass's end state, retuned. The coupling
    # capacitors take the kicked taps' voltages in the operating point, so the AC-coupled nodes are
    # kicked with their taps, which brings the later starts nearer their end (note 830).
    kicks = kicked_nodes(band)

    def restart(control):
        moved, start = nodes_at(control), nodes_at(fitted)
        follows = {f"xtop.xvco.{node}": moved[node] - value for node, value in start.items()}
        return retuned(end, control - fitted, lift, follows, kicks)

    vctrl = fitted + (TARGET - aimed) / local
    for attempt in range(2, CHAIN_PASSES + 1):
        waves, frequency = chain(f"lock_chain{attempt}", restart(vctrl), START_PASS)
        ppm = (frequency / TARGET - 1) * 1e6
        if abs(ppm) <= RETUNE_PPM or attempt == CHAIN_PASSES:
            break
        vctrl += (TARGET - frequency) / local
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"lock_ppm = {ppm:.1f}")

    fb = edges_of(waves, "v(fb)", vdd)
    if len(fb) < 3:
        fail(f"the feedback gave {len(fb)} edges in the {START_PASS * 1e9:.0f} ns chain pass")
    return restart(vctrl), fb, vctrl, local


def lock_offset(folder, vdd, control):
    """The phase detector and pump's static offset with vctrl at control: the feedback's lag after
    the reference (s) at which their net charge a cycle is zero, the loop's phase error in lock."""
    import lockdet

    charges = lockdet.offset_charges(Path(folder) / OFFSET_FOLDER, vdd, "", control)
    return lockdet.static_offset(charges[0], charges[1], lockdet.OFFSET_STEP)


def locked_run(runner, vdd, band, start, cycles, name, more_cycles=None, at_step=None, step=STEP, offset=0.0):
    """The whole transistor deck started in lock (start_in_lock's presets and feedback edges), the
    reference on the feedback edges of the chain pass and stepped ahead by `step` at the first edge
    after them, for `cycles` cycles after the step. With more_cycles(waves, first_edge), the run pauses
    there and goes on by LOOP_CHECK_CYCLES while it says so, to MAX_CYCLES at most. With
    at_step(waves), the run first pauses where the step begins and hands over the waves so far. The
    reference's edges come `offset` before the pass's feedback edges, the static offset (feedback after
    reference) at which the loop holds lock."""
    presets, fb, vctrl, _ = start
    fb = np.asarray(fb, dtype=float) - offset
    stepped = fb[-1] + REF_PERIOD
    step_at = stepped - REF_PERIOD / 4

    def stop_after(count):
        return stepped + count * REF_PERIOD + REF_PERIOD / 4

    # the reference's edges: the pass's last REF_EDGES feedback edges, any missing ones a period apart
    # before the first
    chained = list(fb[-REF_EDGES:])
    while len(chained) < REF_EDGES:
        chained.insert(0, chained[0] - REF_PERIOD)
    case = dict(supply=vdd, **band_bits(band), **trim_bits(TRIM), cp_on=1, ref_on=1, ref_edge=fb[-1],
                **{f"fb_e{index}": edge for index, edge in enumerate(chained)},
                ref_start=fb[0] - REF_PERIOD / 4, step_at=step_at, step=step,
                tstop=stop_after(cycles if more_cycles is None else max(cycles, MAX_CYCLES)))
    if more_cycles is None and at_step is None:
        waves = runner.run("loop.sp", name, case, presets)
    else:
        run_to = [cycles]
        before_step = [at_step is not None]

        def next_stop(waves):
            if before_step[0]:
                before_step[0] = False
                at_step(waves)
                return stop_after(cycles)
            if more_cycles is None or run_to[0] >= MAX_CYCLES or not more_cycles(waves, stepped - step):
                return None
            run_to[0] = min(run_to[0] + LOOP_CHECK_CYCLES, MAX_CYCLES)
            return stop_after(run_to[0])

        first_stop = step_at if at_step is not None else stop_after(cycles)
        waves = runner.run_until("loop.sp", name, case, presets, first_stop, next_stop)
        cycles = run_to[0]

    time, ref, fb_wave = waves["time"], waves["v(ref)"], waves["v(fb)"]
    half = vdd / 2
    ref_edges = crossings(time, ref, half)
    first = int(np.argmin(np.abs(ref_edges - (stepped - step))))
    if abs(ref_edges[first] - (stepped - step)) > 20e-12:
        fail(f"no reference edge at the step ({(stepped - step) * 1e9:.3f} ns)")
    if len(ref_edges) - first < cycles + 1:
        fail(f"the run {name} stopped {len(ref_edges) - first - 1} cycles after the step, not {cycles}")
    edge_times, errors = phase_error(time, ref, fb_wave, half, half)
    before = errors[(edge_times > fb[0] + REF_PERIOD / 2) & (edge_times < ref_edges[first] - REF_PERIOD / 2)]
    return waves, ref_edges[first:], edge_times, errors, before, vctrl, cycles


def still_settling(waves, first_edge, vdd):
    """True until the phase error after the step at first_edge has settled within SETTLE_TOLERANCE
    (judged on its last 20 samples) and the last LOCK_CYCLES read locked."""
    time, ref, fb = waves["time"], waves["v(ref)"], waves["v(fb)"]
    half = vdd / 2
    keep = time >= first_edge - REF_PERIOD / 2
    edge_times, errors = phase_error(time, ref, fb, half, half)
    after = edge_times >= first_edge - 20e-12
    if np.count_nonzero(after) < LOCK_CYCLES + 1:
        return True
    try:
        settling_time(edge_times[after], errors[after], SETTLE_TOLERANCE)
    except ValueError:
        return True
    figures = lock_figures(time[keep], ref[keep], fb[keep], half, half, waves["v(vctrl)"][keep], vdd)
    return not figures["locked"]


def earliest_lock(edge_times, errors, first_edge, period=REF_PERIOD, cycles=LOCK_CYCLES, limit=LOCK_PP_LIMIT):
    """The first count of cycles after first_edge at which the last `cycles` cycles can read within
    the lock rule's peak to peak, from the phase errors so far: a window that holds an edge and a
    later one more than `limit` apart never does."""
    times = np.asarray(edge_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        fail(f"edge times and phase errors differ in shape: {times.shape} and {errors.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors)) and np.isfinite(first_edge)):
        fail("nan or inf in the phase error of the settling run")
    after = times >= first_edge - period / 2
    counts, errors = np.rint((times[after] - first_edge) / period).astype(int), errors[after]
    if not len(errors):
        fail("no reference edges after the first edge")
    later_high = np.maximum.accumulate(errors[::-1])[::-1]
    later_low = np.minimum.accumulate(errors[::-1])[::-1]
    spread = np.maximum(later_high - errors, errors - later_low)
    wide = np.flatnonzero(spread > limit)
    return int(counts[wide[-1]]) + cycles + 1 if len(wide) else cycles


def model_response(folder, vdd, params, band, vctrl, cycles, name, step=STEP):
    import model

    result = model.phase_step(folder, vdd, params, band, vctrl, step, cycles + 1, name)
    edges = np.asarray(result["ref_edges"], dtype=float)
    if len(edges) < cycles + 1:
        fail(f"the model's phase step gave {len(edges)} reference edges for {cycles} cycles")
    return result, edges


def transistor_figures(prefix, waves, ref_edges, edge_times, errors, before, vdd, slope, cycles):
    time, vctrl = waves["time"], waves["v(vctrl)"]
    after = (edge_times >= ref_edges[0] - 1e-12) & (edge_times <= ref_edges[cycles] + 1e-12)
    stepped = errors[after]
    if not len(before):
        fail("no reference edges in lock before the step")
    print(f"{prefix}error_before_ps = {before.mean() * 1e12:.2f}")
    print(f"{prefix}error_step_ps = {stepped[0] * 1e12:.2f}")
    print(f"{prefix}error_last_ps = {stepped[-1] * 1e12:.2f}")
    deviation = step_response(time, vctrl, ref_edges[:cycles + 1], REF_PERIOD)
    print(f"{prefix}vctrl_deviation_max_mv = {np.abs(deviation).max() * 1e3:.3f}")
    print(f"{prefix}vctrl_deviation_last_mv = {deviation[-1] * 1e3:.3f}")
    return deviation, edge_times[after], stepped


def tuning_gains(waves, ref_edges, cycles, vdd, divider=32):
    """The whole deck's tuning gain in each cycle after the step: the oscillator's frequency from the
    feedback period, against the mean vctrl over the same period, both less their values in lock
    before the step (Hz/V)."""
    time, vctrl = waves["time"], waves["v(vctrl)"]
    fb = edges_of(waves, "v(fb)", vdd)

    def period_points(starts):
        frequency = divider / (fb[starts + 1] - fb[starts])
        level = []
        for start in starts:
            span = (time >= fb[start]) & (time <= fb[start + 1])
            level.append(np.trapezoid(vctrl[span], time[span]) / (time[span][-1] - time[span][0]))
        return frequency, np.array(level)

    first = int(np.searchsorted(fb, ref_edges[0] - REF_PERIOD / 2))
    locked = np.arange(max(first - 3, 1), first - 1)
    if len(locked) < 1:
        fail("no feedback periods in lock before the step")
    f_lock, v_lock = period_points(locked)
    after = np.arange(first, min(first + cycles, len(fb) - 1))
    frequency, level = period_points(after)
    return (frequency - f_lock.mean()) / (level - v_lock.mean())


# phase-error response

def pre_step_drift(edge_times, errors, step_edge, cycles=DRIFT_CYCLES, period=REF_PERIOD):
    """Least-squares slope of the phase error at the last `cycles` + 1 reference edges before the
    stepped edge (s a cycle)."""
    times = np.asarray(edge_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        fail(f"edge times and phase errors differ in shape: {times.shape} and {errors.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors)) and np.isfinite(step_edge)):
        fail("nan or inf in the phase error before the step")
    before = times < step_edge - period / 2
    times, errors = times[before][-(cycles + 1):], errors[before][-(cycles + 1):]
    if len(times) < cycles + 1:
        fail(f"{len(times)} reference edges before the step, {cycles + 1} needed for the drift")
    gaps = np.diff(np.append(times, step_edge))
    if np.any(np.abs(gaps - period) > period / 10):
        fail(f"the edges before the step are not a period apart: gaps {np.round(gaps * 1e9, 3)} ns")
    return float(np.polyfit(np.arange(cycles + 1), errors, 1)[0])


def phase_agreement(transistor, model, step):
    """Largest difference of two phase-error responses to the same reference step, each less its
    error in lock, in percent of the step."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape:
        fail(f"phase responses differ in shape: {transistor.shape} and {model.shape}")
    if len(transistor) < 2:
        fail("a phase response needs at least two samples")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        fail("nan or inf in a phase response")
    if not abs(step) > 0:
        fail(f"the step is {step}")
    return float(100.0 * np.abs(model - transistor).max() / abs(step))


def vctrl_per_phase(deviation, response):
    """vctrl's deviation a quarter period before each edge after the step against the phase error
    summed over the edges before it, as one least-squares gain through zero (V per s of error held a
    cycle). It stands for the pump current over the filter's capacitance."""
    deviation = np.asarray(deviation, dtype=float)
    response = np.asarray(response, dtype=float)
    if deviation.ndim != 1 or response.ndim != 1 or len(response) < len(deviation) or len(deviation) < 2:
        fail(f"{len(deviation)} vctrl samples against {len(response)} phase errors")
    if not (np.all(np.isfinite(deviation)) and np.all(np.isfinite(response))):
        fail("nan or inf in a step response")
    held = np.cumsum(response[:len(deviation)])
    if not np.dot(held, held) > 0:
        fail("the phase response is flat")
    return float(np.dot(deviation, held) / np.dot(held, held))


def local_gain_fit(folder, params, band, vctrl, gain):
    """A copy of the lock-band fit, written to folder/fit.spice, whose curve has the slope `gain`
    (Hz/V) at vctrl: the centre slope of the curve set to suit, its ends as fitted."""
    import fit
    import loopgain

    if "fit_lock_band" not in params or int(params["fit_lock_band"]) != int(band):
        fail(f"a local gain needs the lock-band fit of band {band}")
    ratio = params["fit_mid_ratio"]
    first = loopgain.vco_point(params, band, vctrl)[1]
    changed = dict(params, fit_mid_ratio=2 * ratio)
    second = loopgain.vco_point(changed, band, vctrl)[1]
    # the slope at a given vctrl is linear in the centre slope
    if not abs(second - first) > 0:
        fail(f"the fitted curve's slope at {vctrl:.4f} V does not follow its centre slope")
    changed["fit_mid_ratio"] = ratio + ratio * (gain - first) / (second - first)
    if not changed["fit_mid_ratio"] > 0:
        fail(f"no positive centre slope gives {gain * 1e-6:.1f} MHz/V at {vctrl:.4f} V")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fit.write_params(folder, changed)
    return changed


def model_pair(folder, vdd, params, band, cycles, name):
    """The fitted model's response to the step from its own lock point, and the same run unstepped:
    (stepped result, still result, vctrl)."""
    vctrl = lock_point(params, vdd)[1]
    stepped, edges = model_response(folder, vdd, params, band, vctrl, cycles, name)
    still, still_edges = model_response(folder, vdd, params, band, vctrl, cycles, f"{name}_still", step=0.0)
    return (stepped, edges), (still, still_edges), vctrl


def model_phase(stepped, still, cycles):
    """The model's phase-error response at the stepped edge and the `cycles` after it."""
    response = (np.asarray(stepped["phase_error"], dtype=float)[:cycles + 1]
                - np.asarray(still["phase_error"], dtype=float)[:cycles + 1])
    if len(response) < cycles + 1:
        fail(f"the model's phase step gave {len(response)} edges for {cycles} cycles")
    return response


def model_vctrl(pair, cycles):
    (stepped, edges), (still, still_edges), _ = pair
    return (step_response(stepped["time"], stepped["vctrl_wave"], edges[:cycles + 1], REF_PERIOD)
            - step_response(still["time"], still["vctrl_wave"], still_edges[:cycles + 1], REF_PERIOD))


def compare(prefix, deviation, response, pair, cycles):
    """Prints the model's figures against the transistors' responses and returns model_error_pct."""
    (stepped, _), (still, _), vctrl = pair
    model = model_vctrl(pair, cycles)
    phase = model_phase(stepped, still, cycles)
    print(f"{prefix}vctrl_v = {vctrl:.4f}")
    print(f"{prefix}vctrl_deviation_max_mv = {np.abs(model).max() * 1e3:.3f}")
    print(f"{prefix}phase_c1_ps = {phase[1] * 1e12:.2f}")
    print(f"{prefix}phase_last_ps = {phase[-1] * 1e12:.2f}")
    transistors, fitted = vctrl_per_phase(deviation, response), vctrl_per_phase(model, phase)
    print(f"{prefix}vctrl_per_phase_mv_per_ps = {fitted * 1e3 * 1e-12:.4f}")
    print(f"{prefix}vctrl_per_phase_ratio = {transistors / fitted:.4f}")
    return response_error(deviation, model), phase_agreement(response, phase, STEP)


def twin_part(folder, vdd, band, start, offset):
    """The ten cycles again from the same start with no step: the run's waves and figures, and CPU."""
    runner = Runner(folder)
    return locked_run(runner, vdd, band, start, TEN, "ten_twin", step=0.0, offset=offset), runner.cpu


def matched_errors(times, errors, twin_times, twin_errors, tolerance=1e-12):
    """The twin's phase errors at the same reference edges as the run's."""
    index = np.clip(np.searchsorted(twin_times, times), 1, len(twin_times) - 1)
    index = np.where(np.abs(twin_times[index - 1] - times) < np.abs(twin_times[index] - times), index - 1, index)
    if np.any(np.abs(twin_times[index] - times) > tolerance):
        fail("the twin run's reference edges before the step differ from the stepped run's")
    return twin_errors[index]


def ending_parts(runs, folder, vdd, params):
    """runs(folder, vdd, params, started), which puts every part it starts into `started`, so that a
    failure ends them all before it is raised."""
    started = []
    try:
        runs(folder, vdd, params, started)
    except BaseException:
        for part in started:
            part.stop()
        raise


def settle_bench(folder, vdd, params):
    ending_parts(settle_runs, folder, vdd, params)


def settle_runs(folder, vdd, params, started):
    runner = Runner(folder)
    band, fitted, slope = lock_point(params, vdd)
    print(f"lock_band = {band}")
    print(f"lock_fit_vctrl_v = {fitted:.4f}")
    print(f"lock_slope_mhz_per_v = {slope * 1e-6:.1f}")

    # The settling run and the model on the table's gain run beside the transistors' start, and the
    # model on the start's local gain beside their ten cycles
    settling = Part(settling_part, folder, vdd, params, band)
    table_model = Part(model_pair, folder, vdd, params, band, TEN, "ten_model")
    static = Part(lock_offset, folder, vdd, fitted)
    twin = []
    started.extend([settling, table_model, static])
    start = start_in_lock(runner, folder, vdd, band, fitted, slope)
    local_folder = folder / "local_gain"
    local_params = local_gain_fit(local_folder, params, band, fitted, start[3])
    local_model = Part(model_pair, local_folder, vdd, local_params, band, TEN, "ten_model")
    started.append(local_model)
    offset, cpu = static.result()
    runner.cpu[OFFSET_FOLDER] = cpu
    print(f"lock_static_offset_ps = {offset * 1e12:.2f}")
    step_edge = start[1][-1] - offset + REF_PERIOD - STEP

    # The twin starts at the step, once the drift before it is known
    def at_step(waves):
        times, errors = phase_error(waves["time"], waves["v(ref)"], waves["v(fb)"], vdd / 2, vdd / 2)
        if abs(pre_step_drift(times, errors, step_edge)) > DRIFT_LIMIT:
            twin.append(Part(twin_part, folder, vdd, band, start, offset))
            started.append(twin[-1])

    waves, ref_edges, edge_times, errors, before, vctrl, _ = locked_run(runner, vdd, band, start, TEN,
                                                                        "ten_cycles", at_step=at_step,
                                                                        offset=offset)
    cpu, _ = settling.result()
    runner.cpu.update(cpu)
    table_pair, _ = table_model.result()
    local_pair, _ = local_model.result()

    count = edge_count(edges_of(waves, "v(fb)", vdd), ref_edges, TEN)
    print(f"feedback_count = {count}")
    print(f"count_error = {abs(count - TEN)}")
    deviation, _, stepped = transistor_figures("ten_", waves, ref_edges, edge_times, errors, before, vdd, slope, TEN)
    print(f"sign_ok = {correction_sign(deviation, stepped, slope)}")
    for cycle, gain in enumerate(tuning_gains(waves, ref_edges, TEN, vdd), start=1):
        print(f"ten_gain_c{cycle}_mhz_per_v = {gain * 1e-6:.1f}")
    drift = pre_step_drift(edge_times, errors, ref_edges[0])
    print(f"start_drift_ps = {drift * 1e12:.3f}")

    # Both responses less the twin's, or less the error at the last edge before the step
    if twin:
        (twin_run, cpu), _ = twin[0].result()
        runner.cpu.update(cpu)
        twin_waves, twin_edges, twin_times, twin_errors, twin_before, _, _ = twin_run
        print("transistor: the drift before the step is over its limit, so the twin run without the step "
              "is subtracted from the ten cycles", file=sys.stderr)
        twin_deviation, _, twin_stepped = transistor_figures("twin_", twin_waves, twin_edges, twin_times, twin_errors,
                                                             twin_before, vdd, slope, TEN)
        deviation = deviation - twin_deviation
        response = stepped - twin_stepped
        early = edge_times < ref_edges[0] - REF_PERIOD / 2
        compared = errors[early] - matched_errors(edge_times[early], errors[early], twin_times, twin_errors)
        drift = pre_step_drift(edge_times[early], compared, ref_edges[0])
    else:
        response = stepped - before[-1]
    print(f"twin_subtracted = {int(bool(twin))}")
    print(f"pre_step_drift_ps = {drift * 1e12:.3f}")
    print(f"ten_phase_c1_ps = {response[1] * 1e12:.2f}")
    print(f"ten_phase_last_ps = {response[-1] * 1e12:.2f}")
    print(f"ten_vctrl_compared_max_mv = {np.abs(deviation).max() * 1e3:.3f}")

    table_error, table_phase = compare("table_model_", deviation, response, table_pair, TEN)
    print(f"table_model_error_pct = {table_error:.2f}")
    print(f"table_phase_agreement_pct = {table_phase:.2f}")
    model_error, phase = compare("model_", deviation, response, local_pair, TEN)
    print(f"model_error_pct = {model_error:.2f}")
    print(f"phase_agreement_pct = {phase:.2f}")
    runner.print_cpu()


def model_cycles(result, model_edges):
    """Cycles after the step that the fitted model needs to settle within SETTLE_TOLERANCE, with the
    settling time's 20 final samples, and to hold lock over the last LOCK_CYCLES."""
    times, errors = np.asarray(result["ref_edges"], dtype=float), np.asarray(result["phase_error"], dtype=float)
    if len(errors) != len(times):
        fail("the model's phase error and reference edges differ in length")
    outside = np.flatnonzero(np.abs(errors - errors[-20:].mean()) > SETTLE_TOLERANCE)
    settled = int(outside[-1]) + 1 if len(outside) else 0
    needed = max(settled + 20, LOCK_CYCLES)
    if needed > len(errors) - 1:
        fail(f"the fitted model has not settled within {len(errors) - 1} cycles")
    return needed + RUN_MARGIN


def loop_bench(folder, vdd, params):
    ending_parts(loop_runs, folder, vdd, params)


def loop_runs(folder, vdd, params, started):
    runner = Runner(folder)
    band, fitted, slope = lock_point(params, vdd)
    print(f"lock_band = {band}")
    print(f"lock_fit_vctrl_v = {fitted:.4f}")
    print(f"lock_slope_mhz_per_v = {slope * 1e-6:.1f}")

    # the model's step response runs beside the chain passes
    model_run = Part(model_response, folder, vdd, params, band, fitted, MODEL_CYCLES, "loop_model")
    static = Part(lock_offset, folder, vdd, fitted)
    started.extend([model_run, static])
    start = start_in_lock(runner, folder, vdd, band, fitted, slope)
    offset, cpu = static.result()
    runner.cpu[OFFSET_FOLDER] = cpu
    print(f"lock_static_offset_ps = {offset * 1e12:.2f}")
    (result, model_edges), _ = model_run.result()
    cycles = model_cycles(result, model_edges)
    print(f"loop_model_cycles = {cycles}")

    # the model on the start's local gain runs beside the locked run
    local_folder = folder / "local_gain"
    local_params = local_gain_fit(local_folder, params, band, fitted, start[3])
    local_model = Part(model_pair, local_folder, vdd, local_params, band, MODEL_CYCLES, "loop_model")
    started.append(local_model)
    waves, ref_edges, edge_times, errors, before, vctrl, cycles = locked_run(
        runner, vdd, band, start, cycles, "loop", offset=offset,
        more_cycles=lambda waves, first_edge: still_settling(waves, first_edge, vdd))
    local_pair, _ = local_model.result()
    print(f"loop_cycles = {cycles}")
    time, ref, fb, vctrl_wave = waves["time"], waves["v(ref)"], waves["v(fb)"], waves["v(vctrl)"]
    half = vdd / 2
    deviation, stepped_times, stepped = transistor_figures("loop_", waves, ref_edges, edge_times, errors, before,
                                                           vdd, slope, cycles)
    keep = time >= ref_edges[0] - REF_PERIOD / 2
    figures = lock_figures(time[keep], ref[keep], fb[keep], half, half, vctrl_wave[keep], vdd)
    window_start = ref_edges[cycles] - LOCK_CYCLES * REF_PERIOD
    print(f"locked = {figures['locked']}")
    print(f"phase_pp_ps = {figures['pp_s'] * 1e12:.3f}")
    print(f"frequency_error_ppm = {figures['ppm']:.3f}")
    print(f"phase_error_final_ps = {stepped[-LOCK_CYCLES:].mean() * 1e12:.2f}")
    try:
        print(f"settle_ns = {settling_time(stepped_times - ref_edges[0], stepped, SETTLE_TOLERANCE) * 1e9:.2f}")
    except ValueError as error:
        print(f"transistor: no settling time: {error}", file=sys.stderr)
    print(f"vctrl_final_v = {vctrl_wave[time >= window_start].mean():.4f}")
    print(f"power_mw = {supply_power(time, waves['i(vvdd)'], vdd, window_start, ref_edges[cycles]) * 1e3:.3f}")

    drift = pre_step_drift(edge_times, errors, ref_edges[0])
    print(f"pre_step_drift_ps = {drift * 1e12:.3f}")
    response = stepped - before[-1]
    print(f"loop_phase_c1_ps = {response[1] * 1e12:.2f}")

    table = step_response(result["time"], result["vctrl_wave"], model_edges[:cycles + 1], REF_PERIOD)
    print(f"table_model_vctrl_deviation_max_mv = {np.abs(table).max() * 1e3:.3f}")
    print(f"table_model_error_pct = {response_error(deviation, table):.2f}")
    model_error, phase = compare("model_", deviation, response, local_pair, cycles)
    print(f"model_error_pct = {model_error:.2f}")
    print(f"phase_agreement_pct = {phase:.2f}")
    runner.print_cpu()
