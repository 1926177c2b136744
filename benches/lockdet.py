#!/usr/bin/env python3
"""Lock detector bench: phase_ok with the feedback in lock, early and late, driven by the phase detector."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from measure import column, crossings, read_wrdata  # noqa: E402
from pump import WINDOW_LOW, WINDOW_TOP_MARGIN, run_deck, write_setup  # noqa: E402

# Cases of the deck (feedback offset after the reference) and the phase_ok each must give
CASES = {"lock": ("0", 1), "lock_early": ("-50 ps", 1), "lock_late": ("+50 ps", 1),
         "early": ("-1 ns", 0), "early2": ("-2 ns", 0), "late": ("+1 ns", 0), "late2": ("+2 ns", 0),
         "no_fb": ("stopped", 0)}
SWING_CASE = "swing"
SWING_CHANGES = 2
JUDGED_CYCLES = 3
CHARGE_CYCLES = 4
OFFSET_STEP = 20e-12


def judged_start(t, ref, vdd):
    edges = crossings(t, ref, vdd / 2)
    if len(edges) < JUDGED_CYCLES + 2:
        raise ValueError(f"{len(edges)} reference edges, need {JUDGED_CYCLES + 2}")
    return edges[-JUDGED_CYCLES - 1]


def held_level(t, v, level, start):
    """1 if v stays above level from start on, 0 if it stays below, None if it crosses."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    window = v[t >= start]
    if len(window) < 2:
        raise ValueError(f"no samples after {start:g} s")
    if np.all(window > level):
        return 1
    if np.all(window < level):
        return 0
    return None


def overlaps(t, up, dn, level, start):
    """Durations of each pulse with up and dn both above level, begun after start."""
    both = np.minimum(np.asarray(up, dtype=float), np.asarray(dn, dtype=float))
    rises = crossings(t, both, level, "rise")
    falls = crossings(t, both, level, "fall")
    rises = rises[rises >= start]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise ValueError(f"up and dn still both high at the end of the run ({rise:g} s)")
        widths.append(later[0] - rise)
    if not widths:
        raise ValueError(f"no pulse with up and dn both high after {start:g} s")
    return np.array(widths)


def delays_after(clock_edges, sample_edges, start):
    """Delay of each sample edge after start from the latest clock edge before it."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    delays = []
    for sample in np.asarray(sample_edges, dtype=float):
        if sample < start:
            continue
        before = clock_edges[clock_edges < sample]
        if len(before) == 0:
            raise ValueError(f"sample edge at {sample:g} s has no clock edge before it")
        delays.append(sample - before[-1])
    if not delays:
        raise ValueError(f"no sample edge after {start:g} s")
    return np.array(delays)


def lock_timing(waves, vdd):
    """Reset pulse, sample delays and the sample's margin past the in-lock pulse, from a lock case."""
    t = column(waves, "time")
    half = vdd / 2
    start = judged_start(t, column(waves, "v(ref)"), vdd)
    up, dn = column(waves, "v(up)"), column(waves, "v(dn)")
    reset = overlaps(t, up, dn, half, start)
    delays = {}
    margins = []
    pulse_ends = np.sort(np.concatenate((crossings(t, up, half, "fall"), crossings(t, dn, half, "fall"))))
    for side, clock in (("up", "v(ref)"), ("dn", "v(fb)")):
        clock_edges = crossings(t, column(waves, clock), half)
        sample_edges = crossings(t, column(waves, f"v(xlock.sample_{side})"), half)
        delays[side] = delays_after(clock_edges, sample_edges, start)
        margins.append(delays_after(pulse_ends, sample_edges[sample_edges >= start], start).min())
    return {"reset_s": float(reset.mean()), "sample_up_s": float(delays["up"].mean()),
            "sample_dn_s": float(delays["dn"].mean()), "margin_s": float(min(margins))}


def edges(t, v, level):
    return np.sort(np.concatenate((crossings(t, v, level, "rise"), crossings(t, v, level, "fall"))))


def renewals(waves, vdd):
    """Each change of phase_ok after the first rising reference edge that has a clk_cfg edge on both
    sides: the time to the nearer clk_cfg edge and the time after the latest falling reference
    edge. Also the delays of clk_cfg's edges after the rising reference edges."""
    t = column(waves, "time")
    half = vdd / 2
    ref = column(waves, "v(ref)")
    rises = crossings(t, ref, half, "rise")
    if len(rises) < 2:
        raise ValueError(f"{len(rises)} rising reference edges, need 2")
    clock = edges(t, column(waves, "v(clk_cfg)"), half)
    clock = clock[clock > rises[0]]
    if len(clock) < 2:
        raise ValueError(f"clk_cfg has {len(clock)} edges after the first reference edge, need 2")
    changes = edges(t, column(waves, "v(phase_ok)"), half)
    changes = changes[(changes > rises[0]) & (changes > clock[0]) & (changes < clock[-1])]
    margins = np.array([np.min(np.abs(clock - change)) for change in changes])
    after_fall = (delays_after(crossings(t, ref, half, "fall"), changes, rises[0])
                  if len(changes) else np.array([]))
    return {"margin_s": margins, "after_fall_s": after_fall,
            "clock_s": delays_after(rises, clock, rises[0])}


def renewal_figures(cases, vdd):
    """Smallest time from a change of phase_ok to the nearer clk_cfg edge over every case, with the
    mean delays. The swing case must change phase_ok at least twice."""
    found = {case: renewals(waves, vdd) for case, waves in cases.items()}
    if SWING_CASE not in found:
        raise ValueError(f"no {SWING_CASE} case")
    if len(found[SWING_CASE]["margin_s"]) < SWING_CHANGES:
        raise ValueError(f"phase_ok changed {len(found[SWING_CASE]['margin_s'])} times in the "
                         f"{SWING_CASE} case, need {SWING_CHANGES}")
    margins = np.concatenate([each["margin_s"] for each in found.values()])
    return {"margin_s": float(margins.min()), "changes": int(len(margins)),
            "phase_ok_s": float(np.concatenate([each["after_fall_s"] for each in found.values()]).mean()),
            "clk_cfg_s": float(np.concatenate([each["clock_s"] for each in found.values()]).mean())}


def case_figure(waves, vdd, expected):
    """phase_ok over the judged cycles: 1 or 0 when held, else the value that fails the case."""
    t = column(waves, "time")
    held = held_level(t, column(waves, "v(phase_ok)"), vdd / 2,
                      judged_start(t, column(waves, "v(ref)"), vdd))
    return (1 - expected) if held is None else held


def cycle_charge(waves, vdd, cycles=CHARGE_CYCLES):
    """Mean charge a cycle from the pump into the filter over the last whole reference cycles,
    each taken from half a period before a reference edge."""
    t = column(waves, "time")
    current = column(waves, "i(vmeter)")
    edges = crossings(t, column(waves, "v(ref)"), vdd / 2)
    if len(edges) < cycles + 2:
        raise ValueError(f"{len(edges)} reference edges, need {cycles + 2}")
    half = 0.5 * np.median(np.diff(edges))
    start, stop = edges[-cycles - 1] - half, edges[-1] - half
    inner = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inner], [stop]))
    values = np.interp(grid, t, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / cycles)


def static_offset(charge_zero, charge_step, step):
    """Feedback offset (fb after ref, s) at which the net charge a cycle is zero, from the charge
    at zero offset and at a small late step."""
    gain = (charge_step - charge_zero) / step
    if not gain > 0:
        raise ValueError(f"a later feedback edge must add up charge, got {gain:g} A")
    return -charge_zero / gain


def offset_charges(folder, vdd, point, control):
    """Charge a cycle at zero and at a 20 ps late feedback, with vctrl starting at control. The
    window ends run in folders of their own, because the deck's output names are fixed."""
    folder = Path(folder) / point.strip("_") if point else Path(folder)
    write_setup(folder, vdd, "lockdet_setup.spice")
    (folder / "lockdet_point.spice").write_text(f".param vstart={control:.6g}\n")
    run_deck("lockdet_offset.sp", folder)
    return [cycle_charge(read_wrdata(folder / f"lockdet_offset_{name}.txt"), vdd) for name in ("0", "20")]


# figures for the model's fit

def fit_timing(folder, vdd):
    """Reset pulse and mean sample delay from one run of the lock case."""
    folder = Path(folder)
    write_setup(folder, vdd, "lockdet_setup.spice")
    run_deck("lockdet_lock.sp", folder)
    timing = lock_timing(read_wrdata(folder / "lockdet_lock.txt"), vdd)
    return {"reset_s": timing["reset_s"], "sample_s": 0.5 * (timing["sample_up_s"] + timing["sample_dn_s"])}


def main():
    if not os.environ.get("SIGNOFF_DIR") or not os.environ.get("SIGNOFF_VDD"):
        raise ValueError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    write_setup(folder, vdd, "lockdet_setup.spice")
    run_deck("lockdet.sp", folder)

    waves = {case: read_wrdata(folder / f"lockdet_{case}.txt") for case in (*CASES, SWING_CASE)}
    for case, (offset, expected) in CASES.items():
        figure = case_figure(waves[case], vdd, expected)
        if figure != expected:
            print(f"lockdet: feedback {offset} gives phase_ok {figure}, should be {expected}", file=sys.stderr)
        print(f"phase_ok_{case} = {figure}")

    renewal = renewal_figures(waves, vdd)
    print(f"phase_ok_margin_ns = {renewal['margin_s'] * 1e9:.4f}")
    print(f"phase_ok_changes = {renewal['changes']}")
    print(f"phase_ok_delay_ns = {renewal['phase_ok_s'] * 1e9:.4f}")
    print(f"clk_cfg_delay_ns = {renewal['clk_cfg_s'] * 1e9:.4f}")

    timing = lock_timing(read_wrdata(folder / "lockdet_lock.txt"), vdd)

    for point, control in zip(("", "_low", "_top"), ((vdd - 0.1) / 2, WINDOW_LOW, vdd - WINDOW_TOP_MARGIN)):
        charges = offset_charges(folder, vdd, point, control)
        print(f"charge_zero{point}_fc = {charges[0] * 1e15:.2f}")
        print(f"static_offset{point}_ps = {static_offset(charges[0], charges[1], OFFSET_STEP) * 1e12:.2f}")
    print(f"sample_ns = {0.5 * (timing['sample_up_s'] + timing['sample_dn_s']) * 1e9:.4f}")
    print(f"sample_up_ns = {timing['sample_up_s'] * 1e9:.4f}")
    print(f"sample_dn_ns = {timing['sample_dn_s'] * 1e9:.4f}")
    print(f"sample_margin_ps = {timing['margin_s'] * 1e12:.1f}")
    print(f"pfd_reset_ps = {timing['reset_s'] * 1e12:.1f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"lockdet: {error}")
