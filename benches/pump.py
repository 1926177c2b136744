#!/usr/bin/env python3
"""Charge pump bench: up and down currents over the control window, clamp, release and recovery."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from measure import column, crossings, read_wrdata  # noqa: E402

WINDOW_LOW = 0.35
WINDOW_TOP_MARGIN = 0.45
SWEEP_POINTS = 17
SETTLE_TOLERANCE = 0.10
CLAMP_TOLERANCE = 10e-3
STATES = ("up", "down", "both", "idle")

# vctrl step of pump_step.sp: nodes sampled half a nanosecond before each reference edge, when the
# pump has been idle for most of a cycle; a node has recovered once it stays within a tenth of the
# step of its value at the end of the run
SAMPLE_LEAD = 0.5e-9
RECOVERY_SHARE = 0.1
STEP_NODES = ("idle", "src_p", "src_n")
LAG_GRID = np.geomspace(6e-9, 200e-9, 36)
SHARE_LIMIT = 1e-12

# clamp release of pump_release.sp: vctrl sampled a quarter period before each reference edge, its
# steady drift from the pump's static offset taken from the last part of the span and removed
RELEASE_SPAN = 300e-9
DRIFT_SPAN = 100e-9


def window(vdd):
    top = vdd - WINDOW_TOP_MARGIN
    return WINDOW_LOW, (WINDOW_LOW + top) / 2, top


# ngspice runs

def write_setup(folder, vdd, name):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ValueError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(f"""* {name.split('_')[0]} bench set-up
.include "{header}"
.include "{netlist}"
.param vdd={vdd:.6g}
""")


def run_deck(deck, folder):
    """Runs one of the bench decks in the folder; an error line, a failed measure or a non-zero
    exit voids the run."""
    folder = Path(folder)
    log = folder / f"{Path(deck).stem}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(HERE / deck)], stdout=handle,
                              stderr=subprocess.STDOUT, cwd=folder)
    failed = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if line.lstrip().lower().startswith("error")
              or any(word in line.lower() for word in ("timestep too small", "aborted"))]
    if done.returncode or failed:
        raise ValueError(f"ngspice failed in {deck}: {failed[:2] or done.returncode}; see {log}")


# measurements

def mismatch_pct(iup, idn):
    """Up against down at each control voltage, as the larger over the smaller less one, in %."""
    iup = np.abs(np.asarray(iup, dtype=float))
    idn = np.abs(np.asarray(idn, dtype=float))
    if iup.shape != idn.shape or iup.size == 0:
        raise ValueError(f"up and down currents differ in shape: {iup.shape} and {idn.shape}")
    if not (np.all(np.isfinite(iup)) and np.all(np.isfinite(idn))):
        raise ValueError("nan or inf in the pump currents")
    if np.any(np.minimum(iup, idn) <= 0):
        raise ValueError("a pump current is zero, so the pump is off")
    return (np.maximum(iup, idn) / np.minimum(iup, idn) - 1) * 100


def settled_after(t, x, start, final, tolerance):
    """Time from start until x enters final +- tolerance for good."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.ndim != 1 or len(t) < 2:
        raise ValueError(f"time and signal differ in shape: {t.shape} and {x.shape}")
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, not {tolerance}")
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise ValueError(f"no samples after {start:g} s")
    outside = np.flatnonzero(after & (np.abs(x - final) > tolerance))
    if len(outside) and outside[-1] == len(t) - 1:
        raise ValueError(f"not within {tolerance:g} of {final:g} by the end of the run ({t[-1]:g} s)")
    if len(outside) == 0:
        return 0.0
    return float(t[outside[-1] + 1] - start)


def final_value(t, x, span):
    """Mean over the last span of a run, which must be flat to 1% of its size or 1 mV."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    tail = x[t >= t[-1] - span]
    if len(tail) < 2:
        raise ValueError(f"fewer than two samples in the last {span:g} s")
    mean = float(tail.mean())
    if np.ptp(tail) > max(0.01 * abs(mean), 1e-3 if abs(mean) > 1e-2 else 1e-6):
        raise ValueError(f"not settled at the end of the run: {np.ptp(tail):g} peak to peak over {span:g} s")
    return mean


def slope(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 2 or np.ptp(x) == 0:
        raise ValueError("a slope needs two distinct points")
    return float(np.polyfit(x, y, 1)[0])


def dc_currents(folder):
    """Up and down currents (magnitudes, A) and the idle node's offset from vctrl over the window."""
    waves = {state: read_wrdata(Path(folder) / f"pump_dc_{state}.txt") for state in STATES}
    control = column(waves["up"], "v(vctrl)")
    for state in STATES:
        if len(column(waves[state], "v(vctrl)")) != SWEEP_POINTS:
            raise ValueError(f"pump_dc_{state}.txt has {len(waves[state]['v(vctrl)'])} points, "
                             f"not {SWEEP_POINTS}")
        if np.max(np.abs(waves[state]["v(vctrl)"] - control)) > 1e-6:
            raise ValueError(f"pump_dc_{state}.txt sweeps other control voltages")
    iup = column(waves["up"], "i(vmeter)")
    idn = -column(waves["down"], "i(vmeter)")
    if np.any(iup <= 0) or np.any(idn <= 0):
        raise ValueError("the up current must leave the pump and the down current enter it")
    return {"control": control, "iup": iup, "idn": idn,
            "net": column(waves["both"], "i(vmeter)"),
            "idle": column(waves["idle"], "v(xcp.idle)") - control,
            "leakage": column(waves["idle"], "i(vmeter)")}


def clamp_figures(folder):
    waves = read_wrdata(Path(folder) / "pump_clamp.txt")
    current = column(waves, "i-sweep")
    vctrl = column(waves, "v(vctrl)")
    if len(current) != 3 or abs(current[1]) > 1e-12:
        raise ValueError("pump_clamp.txt must hold the test currents -10, 0 and 10 uA")
    return float(vctrl[1]), slope(current, vctrl)


def enable_time(folder, vdd):
    """From the enable's mid-swing to both currents within 10% of their final values."""
    times = {}
    for state in ("up", "down"):
        waves = read_wrdata(Path(folder) / f"pump_enable_{state}.txt")
        t = column(waves, "time")
        edges = crossings(t, column(waves, "v(en)"), vdd / 2)
        if len(edges) != 1:
            raise ValueError(f"pump_enable_{state}.txt: {len(edges)} enable edges, not one")
        current = np.abs(column(waves, "i(vmeter)"))
        final = final_value(t, current, 50e-9)
        times[state] = settled_after(t, current, edges[0], final, SETTLE_TOLERANCE * final)
    return times


def start_time(folder, vdd, vclamp):
    """From enable to vctrl within 10 mV of the clamp level, starting from a discharged filter."""
    waves = read_wrdata(Path(folder) / "pump_start.txt")
    t = column(waves, "time")
    vctrl = column(waves, "v(vctrl)")
    edges = crossings(t, column(waves, "v(en)"), vdd / 2)
    if len(edges) != 1:
        raise ValueError(f"pump_start.txt: {len(edges)} enable edges, not one")
    return settled_after(t, vctrl, edges[0], vclamp, CLAMP_TOLERANCE)


def release_figures(folder, vdd):
    """vctrl after the clamp's release, less its sample before the release and less the drift of
    the last DRIFT_SPAN of the span: the largest of that (V), the drift (V/s), the largest without
    the drift taken off, and rep less vctrl at the release."""
    waves = read_wrdata(Path(folder) / "pump_release.txt")
    t = column(waves, "time")
    vctrl = column(waves, "v(vctrl)")
    releases = crossings(t, column(waves, "v(clamp)"), vdd / 2, "fall")
    if len(releases) != 1:
        raise ValueError(f"pump_release.txt: {len(releases)} clamp releases, not one")
    release = float(releases[0])
    if t[-1] < release + RELEASE_SPAN:
        raise ValueError(f"pump_release.txt ends {(t[-1] - release) * 1e9:.1f} ns after the release, "
                         f"not {RELEASE_SPAN * 1e9:.0f}")
    edges = crossings(t, column(waves, "v(ref)"), vdd / 2, "rise")
    if len(edges) < 3:
        raise ValueError(f"pump_release.txt: {len(edges)} reference edges")
    samples = edges - 0.25 * np.median(np.diff(edges))
    before = samples[samples < release]
    after = samples[(samples > release) & (samples <= release + RELEASE_SPAN)]
    if len(before) == 0:
        raise ValueError("pump_release.txt: no sample before the release")
    moved = np.interp(after, t, vctrl) - np.interp(before[-1], t, vctrl)
    late = after > release + RELEASE_SPAN - DRIFT_SPAN
    if np.count_nonzero(late) < 3:
        raise ValueError(f"{np.count_nonzero(late)} samples in the last {DRIFT_SPAN * 1e9:.0f} ns of the release")
    drift = slope(after[late], moved[late])
    excursion = moved - drift * (after - release)
    rep = column(waves, "v(xcp.rep)") - vctrl
    return {"excursion": float(np.max(np.abs(excursion))), "drift": drift,
            "raw": float(np.max(np.abs(moved))), "rep": float(np.interp(before[-1], t, rep))}


def cycle_charges(t, current, samples):
    """Charge into the filter between consecutive samples."""
    charges = []
    for start, stop in zip(samples[:-1], samples[1:]):
        inner = (t > start) & (t < stop)
        grid = np.concatenate(([start], t[inner], [stop]))
        values = np.interp(grid, t, current)
        charges.append(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    return np.array(charges)


def step_samples(folder, vdd):
    """Step time and size, and per cycle the sample times, the idle node's offset from vctrl, the
    source nodes and the charge into the filter over the cycle that ends at the sample."""
    waves = read_wrdata(Path(folder) / "pump_step.txt")
    t = column(waves, "time")
    vctrl = column(waves, "v(vctrl)")
    edges = crossings(t, column(waves, "v(ref)"), vdd / 2, "rise")
    if len(edges) < 8:
        raise ValueError(f"pump_step.txt: {len(edges)} reference edges, need 8")
    step = float(vctrl[-1] - vctrl[0])
    if abs(step) < 1e-3:
        raise ValueError(f"pump_step.txt: vctrl moved by {step:g} V")
    step_at = crossings(t, vctrl, vctrl[0] + step / 2)
    if len(step_at) != 1:
        raise ValueError(f"pump_step.txt: vctrl crosses its mid level {len(step_at)} times")
    samples = edges - SAMPLE_LEAD
    nodes = {"idle": column(waves, "v(xcp.idle)") - vctrl,
             "src_p": column(waves, "v(xcp.src_p)"), "src_n": column(waves, "v(xcp.src_n)")}
    return {"step": step, "step_at": float(step_at[0]), "times": samples[1:],
            "charge": cycle_charges(t, column(waves, "i(vmeter)"), samples),
            **{name: np.interp(samples[1:], t, values) for name, values in nodes.items()}}


def recovery_time(times, values, start, tolerance):
    """From start until the samples stay within tolerance of the last one. A run that ends still
    moving by more than half the tolerance a cycle counts as not recovered: the whole run after
    start, so that the row fails."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    after = times > start
    if np.count_nonzero(after) < 3:
        raise ValueError(f"fewer than three samples after the step at {start:g} s")
    if abs(values[-1] - values[-2]) > tolerance / 2:
        return float(times[-1] - start), False
    outside = np.flatnonzero(after & (np.abs(values - values[-1]) > tolerance))
    if len(outside) == 0:
        return float(times[after][0] - start), True
    return float(times[outside[-1] + 1] - start), True


def lag_fit(samples):
    """The extra charge of each whole cycle after the step, against the last cycle's, as the model's
    pump gives it: -share * step / period * lag * (exp(-a / lag) - exp(-b / lag)) for a cycle from
    a to b after the step. The lag comes from a fixed grid and the share by least squares, held
    within 1 pF either way."""
    times, charge, step = samples["times"], samples["charge"], samples["step"]
    starts = np.concatenate(([2 * times[0] - times[1]], times[:-1]))
    after = starts > samples["step_at"] + 2e-9
    if np.count_nonzero(after) < 4:
        raise ValueError("fewer than four whole cycles after the step")
    begin, end = starts[after] - samples["step_at"], times[after] - samples["step_at"]
    period = float(np.median(end - begin))
    extra = charge[after] - charge[-1]
    best = None
    for lag in LAG_GRID:
        basis = lag / period * (np.exp(-begin / lag) - np.exp(-end / lag))
        amplitude = float(basis @ extra / (basis @ basis))
        error = float(np.sum((extra - amplitude * basis) ** 2))
        if best is None or error < best[0]:
            best = (error, lag, amplitude)
    error, lag, amplitude = best
    share = -amplitude / step
    return {"lag": float(lag), "share": float(np.clip(share, -SHARE_LIMIT, SHARE_LIMIT)), "share_raw": share,
            "rms_fc": float(np.sqrt(error / len(extra))) * 1e15}


def step_figures(folder, vdd):
    samples = step_samples(folder, vdd)
    tolerance = RECOVERY_SHARE * abs(samples["step"])
    figures = {}
    for name in STEP_NODES:
        figures[name], settled = recovery_time(samples["times"], samples[name], samples["step_at"], tolerance)
        if not settled:
            print(f"pump: {name} still moving at the end of the step run", file=sys.stderr)
    return figures, lag_fit(samples)


# figures for the model's fit

def pump_figures(folder, vdd):
    folder = Path(folder)
    write_setup(folder, vdd, "pump_setup.spice")
    for deck in ("pump_dc.sp", "pump_clamp.sp", "pump_enable.sp", "pump_step.sp"):
        run_deck(deck, folder)
    dc = dc_currents(folder)
    controls = window(vdd)
    picks = [int(np.argmin(np.abs(dc["control"] - control))) for control in controls]
    if max(abs(dc["control"][pick] - control) for pick, control in zip(picks, controls)) > 1e-6:
        raise ValueError("the sweep misses a window end or the centre")
    vclamp, rclamp = clamp_figures(folder)
    enable = enable_time(folder, vdd)
    lag = step_figures(folder, vdd)[1]
    return {"controls": list(controls),
            "iup": [float(dc["iup"][pick]) for pick in picks],
            "idn": [float(dc["idn"][pick]) for pick in picks],
            "idle": [float(dc["idle"][pick]) for pick in picks],
            "vclamp": vclamp, "rclamp": rclamp, "enable_s": max(enable.values()),
            "lag_s": lag["lag"], "share_f": lag["share"]}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not os.environ.get("SIGNOFF_VDD"):
        raise ValueError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    write_setup(folder, vdd, "pump_setup.spice")
    for deck in ("pump_dc.sp", "pump_clamp.sp", "pump_start.sp", "pump_release.sp", "pump_step.sp"):
        run_deck(deck, folder)

    dc = dc_currents(folder)
    mismatch = mismatch_pct(dc["iup"], dc["idn"])
    worst = int(np.argmax(mismatch))
    print(f"pump: worst mismatch at vctrl {dc['control'][worst]:.3f} V, "
          f"up {dc['iup'][worst] * 1e6:.1f} uA, down {dc['idn'][worst] * 1e6:.1f} uA", file=sys.stderr)
    print(f"mismatch_max_pct = {mismatch.max():.3f}")
    for name, values in (("iup", dc["iup"]), ("idn", dc["idn"])):
        print(f"{name}_min_ua = {values.min() * 1e6:.2f}")
        print(f"{name}_max_ua = {values.max() * 1e6:.2f}")
    print(f"net_max_ua = {np.abs(dc['net']).max() * 1e6:.3f}")
    print(f"idle_offset_max_mv = {np.abs(dc['idle']).max() * 1e3:.2f}")
    print(f"leakage_max_na = {np.abs(dc['leakage']).max() * 1e9:.3f}")

    vclamp, rclamp = clamp_figures(folder)
    print(f"vclamp_v = {vclamp:.4f}")
    print(f"clamp_offset_mv = {(vclamp - window(vdd)[1]) * 1e3:.2f}")
    print(f"rclamp_ohm = {rclamp:.1f}")

    print(f"clamp_start_us = {start_time(folder, vdd, vclamp) * 1e6:.3f}")

    release = release_figures(folder, vdd)
    print(f"release_excursion_mv = {release['excursion'] * 1e3:.2f}")
    print(f"release_drift_mv_us = {release['drift'] * 1e-3:.2f}")
    print(f"release_raw_mv = {release['raw'] * 1e3:.2f}")
    print(f"release_rep_mv = {release['rep'] * 1e3:.1f}")

    recovery, lag = step_figures(folder, vdd)
    print(f"recovery_ns = {max(recovery.values()) * 1e9:.2f}")
    for name, seconds in recovery.items():
        print(f"recovery_{name}_ns = {seconds * 1e9:.2f}")
    print(f"lag_ns = {lag['lag'] * 1e9:.3f}")
    print(f"share_ff = {lag['share_raw'] * 1e15:.2f}")
    print(f"share_rms_fc = {lag['rms_fc']:.3f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"pump: {error}")
