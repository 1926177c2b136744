"""Fitted behavioural loop: cold start from reset, loop gain at the lock points, calibration and the
phase step from lock."""

import math
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import loopgain  # noqa: E402
from parts import children_cpu, run_parts  # noqa: E402
from measure import LOCK_CYCLES, LOCK_PP_LIMIT, crossings, lock_figures, read_wrdata  # noqa: E402

ROOT = HERE.parent
LIBRARY = ROOT / "build" / "cosim" / "pll_ctrl.so"
OSDI = [ROOT / "build" / "osdi" / f"{name}.osdi" for name in ("vcodiv", "refclock", "chargepump", "loopfilter")]

REF_FREQ = 156.25e6
REF_PERIOD = 1 / REF_FREQ
REF_ENDS = (("nominal", 0.0), ("low", -2e4), ("high", 2e4))
REF_ENDS_PPM = dict(REF_ENDS)
DIVIDER = 32
TRIM_MID = 16

# Cold start: reset released at RST_AT. Each run pauses where its event rises, cal_done in the
# nominal run and locked at the reference's ends, and ends a number of reference cycles later. After
# cal_done that is enough to judge the lock over LOCK_CYCLES and to read the code. Just after locked
# rises the phase error can still step by a few ps (a 4 ps step 0.27 us after the flag at -2%, tt),
# so the lock is judged 1 us after the flag. A run whose event never comes ends at its stop time,
# soon after the 20 us that lock may take.
RST_AT = 20e-9
COLD_EVENTS = {"nominal": ("cal_done", LOCK_CYCLES + 10), "low": ("locked", 160), "high": ("locked", 160)}
NOMINAL_STOP = 24e-6
END_STOP = 21e-6
COLD_STEP = 40e-12
STEP_STEP = 10e-12

# Phase step at the worst lock point, against the loop gain's closed loop
STEP_S = 100e-12
STEP_CYCLES = 250
SAMPLE_DELAY = 50e-9

REGISTER_PINS = ["reg_we"] + [f"reg_addr{bit}" for bit in range(3)] + [f"reg_wdata{bit}" for bit in range(8)]

# An ngspice run that printed any of these failed, whatever its exit code. A pause that the bench
# asked for prints its own doAnalyses line, which is no failure.
FAILED_RUN = re.compile(r"^\s*error\b|\berror:|doanalyses:|simulation\(s\) aborted|timestep too small|"
                        r"no such vector|fatal|cannot open|failed to load", re.IGNORECASE | re.MULTILINE)
PAUSED = re.compile(r"^doAnalyses: pause requested\s*$", re.MULTILINE)

# Vectors of the closed deck's records: ref and fb at every time point, where their rising edges
# fall on 1 ps steps, and every signal on the tstep grid
EDGE_VECTORS = ["v(ref)", "v(fb)"]
CLOSED_VECTORS = ["v(ref)", "v(fb)", "v(vctrl)", "v(phase_ok)", "v(vc_low)", "v(vc_high)", "v(rst_n)", "v(clk_cfg)",
                  "v(band0)", "v(band1)", "v(band2)", "v(band3)", "v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)",
                  "v(trim4)", "v(en_bias)", "v(en_vco)", "v(en_div)", "v(en_cp)", "v(clamp)", "v(en_det)",
                  "v(det_chop)", "v(cmp_clk)", "v(cmp_az)", "v(cmp_out)", "v(locked)", "v(lol)", "v(cal_done)",
                  "v(cal_fail)", "v(state0)", "v(state1)", "v(state2)"] + [f"v(rdata{bit})" for bit in range(8)]


def fail(reason):
    raise ValueError(f"model: {reason}")


def param_lines(values):
    lines = []
    for name, value in values.items():
        if isinstance(value, str):
            lines.append(f'.param {name}="{value}"')
        else:
            value = float(value)
            if not math.isfinite(value):
                fail(f"parameter {name} is {value}")
            lines.append(f".param {name}={value:.12g}")
    return "\n".join(lines) + "\n"


def stimulus(vdd, rst_at=RST_AT):
    """Reset released at rst_at; the register port idle."""
    lines = ["* reset and register port", f"vrst_n rst_n 0 pwl(0 0 {rst_at:.6e} 0 {rst_at + 100e-12:.6e} {vdd})"]
    lines += [f"v{pin} {pin} 0 0" for pin in REGISTER_PINS]
    return "\n".join(lines) + "\n"


def prepare(folder, name, case, stimulus_text=None, values=None, copy_as="fit.spice"):
    """The run folder folder/name with the model's values (the corner's fit.spice unless given) as
    copy_as, case.spice and stimulus.spice."""
    folder = Path(folder)
    values = Path(values) if values is not None else folder / "fit.spice"
    if not values.is_file():
        fail(f"no model values at {values}")
    for path in OSDI + ([LIBRARY] if stimulus_text is not None else []):
        if not path.is_file():
            fail(f"{path} is missing (make osdi cosim)")
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(values, where / copy_as)
    (where / "case.spice").write_text(f"* {name}\n" + param_lines(case))
    if stimulus_text is not None:
        (where / "stimulus.spice").write_text(stimulus_text)
    for output in where.glob("*.txt"):
        output.unlink()
    return where


def log_failure(text):
    """The first line of an ngspice log that marks a failed run, or None."""
    failed = FAILED_RUN.search(PAUSED.sub("", text))
    return failed.group(0) if failed else None


def run_deck(where, deck):
    """Runs a deck of benches/ in batch in its run folder; returns the folder and the ngspice CPU
    seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(where / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(HERE / deck)], cwd=where, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    failed = log_failure((where / "ngspice.log").read_text(errors="replace"))
    if done.returncode or failed:
        fail(f"ngspice failed in {where.name}: {failed or f'exit {done.returncode}'!r}; see {where / 'ngspice.log'}")
    return where, cpu


def simulate(folder, deck, name, case, stimulus_text=None):
    """Runs one deck in folder/name (prepare); returns the run folder and the ngspice CPU seconds."""
    return run_deck(prepare(folder, name, case, stimulus_text), deck)


def control(vdd, tstop, pauses=(), run_on=None):
    """control.spice of a closed run: the transient up to each of pauses in turn (ngspice stop
    conditions), then on for run_on seconds, and the records of it. A run that reaches tstop first
    is not resumed, since ngspice would start it again."""
    lines = ["* run control", ".control"]
    pauses = list(pauses)
    if pauses:
        lines.append(f"stop when {pauses[0]}")
    lines.append("run")
    steps = [("delete all", f"stop when {pause}") for pause in pauses[1:]]
    if run_on is not None:
        steps.append((f"let run_on = time[length(time)-1] + {run_on:.12e}", "delete all",
                      "stop when v(clock) > $&run_on"))
    for step in steps:
        lines.append(f"if time[length(time)-1] < {tstop * (1 - 1e-9):.12e}")
        lines += [f"  {command}" for command in step] + ["  resume", "end"]
    lines += [f"wrdata edges.txt {' '.join(EDGE_VECTORS)}",
              "linearize",
              f"wrdata closed.txt {' '.join(CLOSED_VECTORS)}",
              ".endc"]
    return "\n".join(lines) + "\n"


def records(where):
    """(closed waves, edge waves) of a closed run's folder. closed.txt is linearized up to the tran's
    stop time, so its rows past the last point of a paused run are dropped."""
    edges = read_wrdata(Path(where) / "edges.txt")
    closed = read_wrdata(Path(where) / "closed.txt")
    kept = closed["time"] <= edges["time"][-1] * (1 + 1e-12)
    return {key: values[kept] for key, values in closed.items()}, edges


def closed_run(folder, vdd, name, case, stimulus_text, pauses=(), run_on=None, values=None):
    """The closed loop with the logic (benches/model_closed.sp) on the model's values (the corner's
    fit unless given), run as control() has it: returns (closed waves, edge waves, CPU s)."""
    case = {"pll_ctrl_library": str(LIBRARY), **case}
    where = prepare(folder, name, case, stimulus_text, values, "values.spice")
    (where / "control.spice").write_text(control(vdd, case["tstop"], pauses, run_on))
    where, cpu = run_deck(where, "model_closed.sp")
    return (*records(where), cpu)


class Unsettled(ValueError):
    """A cold start whose phase error is still settling at the end of its record."""


def cold_run(folder, vdd, name, case, stimulus_text, event, cycles):
    """A cold start that pauses where `event` rises and runs on `cycles` reference cycles: returns
    (closed waves, edge waves, figures, CPU s). A run whose event never comes ends at tstop and fails
    its figures."""
    period = 1 / (case["ref_freq"] * (1 + 1e-6 * case["ref_ppm"]))
    waves, edges, cpu = closed_run(folder, vdd, name, case, stimulus_text, [f"v({event}) > {vdd / 2:.6g}"],
                                   cycles * period)
    return waves, edges, cold_start_figures(waves, edges, vdd), cpu


# Reading the closed runs

def code(waves, prefix, bits, index, vdd):
    return sum(int(waves[f"v({prefix}{bit})"][index] > vdd / 2) << bit for bit in range(bits))


def phase_errors(edges, vdd):
    """Reference edges and feedback minus reference at each, pairing each feedback edge with the
    nearest reference edge."""
    t = edges["time"]
    ref = crossings(t, edges["v(ref)"], vdd / 2)
    fb = crossings(t, edges["v(fb)"], vdd / 2)
    if len(ref) < LOCK_CYCLES + 1 or len(fb) < LOCK_CYCLES + 1:
        fail(f"too few edges for a phase error: {len(ref)} reference, {len(fb)} feedback")
    after = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1)
    nearest = np.where(ref - fb[after - 1] <= fb[after] - ref, after - 1, after)
    return ref, fb[nearest] - ref


def phase_settled(ref_edges, errors, tolerance):
    """Time of the first reference edge from which every phase error stays within tolerance of the
    mean of the last LOCK_CYCLES."""
    final = errors[-LOCK_CYCLES:].mean()
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    if len(outside) == 0:
        return float(ref_edges[0])
    if outside[-1] >= len(errors) - LOCK_CYCLES:
        raise Unsettled(f"model: phase error not within {tolerance * 1e12:.0f} ps of its final value over the "
                        f"last {LOCK_CYCLES} cycles")
    return float(ref_edges[outside[-1] + 1])


def locked_since(t, locked, vdd):
    """Last rise of STATUS.locked, which must be high at the end of the run."""
    if not locked[-1] > vdd / 2:
        fail("STATUS.locked is low at the end of the run")
    rises = crossings(t, locked, vdd / 2)
    return float(rises[-1]) if len(rises) else float(t[0])


def cold_start_figures(waves, edges, vdd, rst_at=RST_AT):
    t = waves["time"]
    ref_edges, errors = phase_errors(edges, vdd)
    figures = lock_figures(edges["time"], edges["v(ref)"], edges["v(fb)"], vdd / 2, vdd / 2,
                           np.interp(edges["time"], t, waves["v(vctrl)"]), vdd)
    if not figures["locked"]:
        fail(f"not locked over the last {LOCK_CYCLES} cycles: {figures['pp_s'] * 1e12:.1f} ps peak to peak, "
             f"{figures['ppm']:.1f} ppm, vctrl {figures['vctrl_min']:.3f} to {figures['vctrl_max']:.3f} V")
    flag = locked_since(t, waves["v(locked)"], vdd)
    phase = phase_settled(ref_edges, errors, LOCK_PP_LIMIT / 2)
    end = len(t) - 1
    return {"lock_time_s": max(flag, phase) - rst_at, "flag_s": flag - rst_at, "phase_s": phase - rst_at,
            "band": code(waves, "band", 4, end, vdd), "vctrl": float(waves["v(vctrl)"][-LOCK_CYCLES:].mean()),
            "phase_error_s": float(errors[-LOCK_CYCLES:].mean()), "pp_s": figures["pp_s"], "ppm": figures["ppm"]}


def calibration_figures(waves, vdd):
    t = waves["time"]
    done = crossings(t, waves["v(cal_done)"], vdd / 2)
    if len(done) == 0:
        fail("cal_done never rose")
    index = int(np.searchsorted(t, done[0] + SAMPLE_DELAY))
    if index >= len(t):
        fail("the run ends before the code after cal_done can be read")
    return {"cal_code": code(waves, "trim", 5, index, vdd), "cal_fail": int(waves["v(cal_fail)"][index] > vdd / 2),
            "cal_done_s": float(done[0])}


def worst_lock_time(runs):
    """The longest lock time of the cold starts, with its run's name."""
    if not runs:
        fail("no cold start to take a lock time from")
    name = max(runs, key=lambda key: runs[key]["lock_time_s"])
    value = runs[name]["lock_time_s"]
    if not (math.isfinite(value) and value > 0):
        fail(f"lock time of {name} is {value}")
    return name, value


def iq_error(params, trim):
    return loopgain.fitted(params, "fit_iq_mid") + loopgain.fitted(params, "fit_trim_slope") * (trim - TRIM_MID)


# Phase step from lock

def phase_step(folder, vdd, params, band, vctrl0, step_s, cycles, name, ref_ppm=0.0):
    """The fitted loop with the band fixed, the clamp off and the pump on, started in lock at vctrl0,
    with the reference (ref_ppm off nominal) stepped ahead by step_s at its first edge, run for
    `cycles` reference cycles."""
    folder = Path(folder)
    if int(cycles) != cycles or cycles < 2:
        fail(f"a phase step needs at least 2 cycles, not {cycles}")
    if not (math.isfinite(ref_ppm) and abs(ref_ppm) <= 5e4):
        fail(f"reference offset {ref_ppm} ppm is out of range")
    ref_freq = REF_FREQ * (1 + 1e-6 * ref_ppm)
    period = 1 / ref_freq
    if not (math.isfinite(step_s) and abs(step_s) < period / 4):
        fail(f"phase step {step_s} s is not within a quarter period")
    frequency, _ = loopgain.vco_point(params, band, vctrl0)
    feedback = frequency / DIVIDER
    # A lock-band fit holds one band's curve, which its own deck runs
    deck = "model_step.sp"
    if "fit_lock_band" in params:
        if int(band) != int(params["fit_lock_band"]):
            fail(f"a phase step in band {band} from a fit of band {int(params['fit_lock_band'])} alone")
        deck = "model_lock_step.sp"

    # Both clocks high at t = 0 and rising together at three quarters of a period; the reference's
    # jump sits in its low half before that
    first = 0.75 * period
    case = {f"band{bit}": int(band) >> bit & 1 for bit in range(4)}
    case.update(vinit=vctrl0, fb_phase0=(360.0 * (1 - first * feedback)) % 360.0, ref_freq=ref_freq,
                ref_phase0=first, ref_jump_at=first - period / 4, ref_jump_s=step_s,
                tstop=first + (cycles + 0.5) * period, max_step=STEP_STEP)
    where, cpu = simulate(folder, deck, name, case)
    waves = read_wrdata(where / "step.txt")

    t = waves["time"]
    ref = crossings(t, waves["v(ref)"], vdd / 2)
    fb = crossings(t, waves["v(fb)"], vdd / 2)
    if len(ref) < cycles or len(fb) < cycles:
        fail(f"phase step {name}: {len(ref)} reference and {len(fb)} feedback edges, {cycles} expected")
    ref = ref[:cycles]
    after = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1)
    nearest = np.where(ref - fb[after - 1] <= fb[after] - ref, after - 1, after)
    return {"ref_edges": ref, "vctrl": np.interp(ref, t, waves["v(vctrl)"]), "phase_error": fb[nearest] - ref,
            "time": t, "vctrl_wave": waves["v(vctrl)"], "cpu_s": cpu}


def step_comparison(folder, vdd, params, point):
    """The model's phase error after a reference step at a lock point, less that of the same run
    unstepped, as a share of the step at each reference edge, beside 1/(1 + L) of the fitted loop
    gain at the same edges. The runs take the reference at which the point locked. Returns (model,
    loop gain, CPU s)."""
    ref_ppm = point.get("ref_ppm", 0.0)
    runs = {name: (phase_step, (folder, vdd, params, point["band"], point["vctrl"], step, STEP_CYCLES,
                                f"step_{name}", ref_ppm))
            for name, step in (("still", 0.0), ("stepped", STEP_S))}
    results = {name: value for name, (value, _) in run_parts(runs).items()}
    still, stepped = results["still"], results["stepped"]
    if len(still["ref_edges"]) != STEP_CYCLES or len(stepped["ref_edges"]) != STEP_CYCLES:
        fail("the phase step runs gave unequal edge counts")
    model_response = (stepped["phase_error"] - still["phase_error"]) / STEP_S

    _, values = loopgain.loop_values(params, point["band"], point["vctrl"])
    times = np.arange(STEP_CYCLES) / (REF_FREQ * (1 + 1e-6 * ref_ppm))
    gain_response = loopgain.error_step(times, **values, lag=loopgain.lag_shares(params), delay=loopgain.DELAY)
    return model_response, gain_response, still["cpu_s"] + stepped["cpu_s"]


# Bench

def bench(folder, vdd, params):
    folder = Path(folder)
    cpu = {}
    runs = {}
    cold = {}
    for name, ppm in REF_ENDS:
        stop = NOMINAL_STOP if name == "nominal" else END_STOP
        case = {"ref_freq": REF_FREQ, "ref_ppm": ppm, "rst_at": RST_AT, "tstop": stop, "max_step": COLD_STEP}
        cold[name] = (cold_run, (folder, vdd, f"cold_{name}", case, stimulus(vdd), *COLD_EVENTS[name]))
    for name, ((waves, edges, figures, cpu[name]), _) in run_parts(cold).items():
        runs[name] = figures
        if name == "nominal":
            nominal = waves
        print(f"lock_time_us_{name} = {figures['lock_time_s'] * 1e6:.3f}")
        print(f"locked_flag_us_{name} = {figures['flag_s'] * 1e6:.3f}")
        print(f"phase_settled_us_{name} = {figures['phase_s'] * 1e6:.3f}")
        print(f"band_{name} = {figures['band']}")
        print(f"vctrl_v_{name} = {figures['vctrl']:.4f}")
        print(f"phase_error_ps_{name} = {figures['phase_error_s'] * 1e12:.2f}")
        print(f"run_us_{name} = {waves['time'][-1] * 1e6:.3f}")
        print(f"cpu_s_{name} = {cpu[name]:.1f}")
    slowest, lock_time = worst_lock_time(runs)
    print(f"lock_time_us = {lock_time * 1e6:.3f}")
    print(f"lock_time_ref_ppm = {REF_ENDS_PPM[slowest]:.0f}")

    # Loop gain at each lock point
    points = []
    for name, figures in runs.items():
        point = loopgain.lock_point(params, figures["band"], figures["vctrl"])
        point["ref_ppm"] = REF_ENDS_PPM[name]
        points.append(point)
        print(f"kvco_mhz_per_v_{name} = {point['kvco'] * 1e-6:.2f}")
        print(f"icp_ua_{name} = {point['icp'] * 1e6:.1f}")
        print(f"phase_margin_deg_{name} = {point['phase_margin_deg']:.2f}")
        print(f"phase_margin_no_lag_deg_{name} = {point['phase_margin_no_lag_deg']:.2f}")
        print(f"bandwidth_mhz_{name} = {point['bandwidth_hz'] * 1e-6:.3f}")
    worst = loopgain.worst(points)
    print(f"phase_margin_deg = {worst['phase_margin_deg']:.2f}")
    print(f"phase_margin_no_lag_deg = {worst['phase_margin_no_lag_deg']:.2f}")
    print(f"bandwidth_mhz = {worst['bandwidth_hz'] * 1e-6:.3f}")

    # Phase step at the worst lock point
    model_response, gain_response, cpu["step"] = step_comparison(folder, vdd, params, worst)
    print(f"step_overshoot_pct_model = {100 * loopgain.overshoot(model_response):.2f}")
    print(f"step_overshoot_pct_loopgain = {100 * loopgain.overshoot(gain_response):.2f}")
    print(f"step_difference_pct = {100 * np.max(np.abs(model_response - gain_response)):.2f}")
    print(f"cpu_s_step = {cpu['step']:.1f}")

    # Calibration, in the nominal run after lock
    calibration = calibration_figures(nominal, vdd)
    print(f"cal_code = {calibration['cal_code']}")
    print(f"cal_fail = {calibration['cal_fail']}")
    print(f"cal_done_us = {(calibration['cal_done_s'] - RST_AT) * 1e6:.3f}")
    print(f"cal_error_deg = {iq_error(params, calibration['cal_code']):.3f}")
    print(f"iq_error_untrimmed_deg = {iq_error(params, TRIM_MID):.3f}")
    print(f"model_cpu_s = {sum(cpu.values()):.1f}")

    # Whole bench, fit included
    print(f"cpu_s = {children_cpu():.1f}")
