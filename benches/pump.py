#!/usr/bin/env python3
"""Charge pump bench: up and down currents over the control window, clamp, enable and surge."""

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


def surge_figures(folder, vdd):
    """vctrl's largest move after the pump turns on under the clamp, and its settling within 10 mV."""
    waves = read_wrdata(Path(folder) / "pump_surge.txt")
    t = column(waves, "time")
    vctrl = column(waves, "v(vctrl)")
    edges = crossings(t, column(waves, "v(en)"), vdd / 2)
    if len(edges) != 1:
        raise ValueError(f"pump_surge.txt: {len(edges)} enable edges, not one")
    before = float(np.interp(edges[0], t, vctrl))
    move = vctrl[t >= edges[0]] - before
    final = final_value(t, vctrl, 100e-9)
    return float(move[np.argmax(np.abs(move))]), settled_after(t, vctrl, edges[0], final, CLAMP_TOLERANCE)


def start_time(folder, vdd, vclamp):
    """From enable to vctrl within 10 mV of the clamp level, starting from a discharged filter."""
    waves = read_wrdata(Path(folder) / "pump_start.txt")
    t = column(waves, "time")
    vctrl = column(waves, "v(vctrl)")
    edges = crossings(t, column(waves, "v(en)"), vdd / 2)
    if len(edges) != 1:
        raise ValueError(f"pump_start.txt: {len(edges)} enable edges, not one")
    return settled_after(t, vctrl, edges[0], vclamp, CLAMP_TOLERANCE)


# figures for the model's fit

def pump_figures(folder, vdd):
    folder = Path(folder)
    write_setup(folder, vdd, "pump_setup.spice")
    for deck in ("pump_dc.sp", "pump_clamp.sp", "pump_enable.sp"):
        run_deck(deck, folder)
    dc = dc_currents(folder)
    controls = window(vdd)
    picks = [int(np.argmin(np.abs(dc["control"] - control))) for control in controls]
    if max(abs(dc["control"][pick] - control) for pick, control in zip(picks, controls)) > 1e-6:
        raise ValueError("the sweep misses a window end or the centre")
    vclamp, rclamp = clamp_figures(folder)
    enable = enable_time(folder, vdd)
    return {"controls": list(controls),
            "iup": [float(dc["iup"][pick]) for pick in picks],
            "idn": [float(dc["idn"][pick]) for pick in picks],
            "idle": [float(dc["idle"][pick]) for pick in picks],
            "vclamp": vclamp, "rclamp": rclamp, "enable_s": max(enable.values())}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not os.environ.get("SIGNOFF_VDD"):
        raise ValueError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    write_setup(folder, vdd, "pump_setup.spice")
    for deck in ("pump_dc.sp", "pump_clamp.sp", "pump_enable.sp", "pump_surge.sp", "pump_start.sp"):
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

    enable = enable_time(folder, vdd)
    print(f"enable_ns = {max(enable.values()) * 1e9:.2f}")
    print(f"enable_up_ns = {enable['up'] * 1e9:.2f}")
    print(f"enable_down_ns = {enable['down'] * 1e9:.2f}")

    move, settle = surge_figures(folder, vdd)
    print(f"surge_mv = {move * 1e3:.1f}")
    print(f"surge_settle_ns = {settle * 1e9:.1f}")
    print(f"clamp_start_us = {start_time(folder, vdd, vclamp) * 1e6:.3f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"pump: {error}")
