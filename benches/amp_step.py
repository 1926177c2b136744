#!/usr/bin/env python3
"""VCO amplitude loop: the tap swing's response to a small step of its set point."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from measure import read_wrdata  # noqa: E402
from parts import children_cpu  # noqa: E402
from vco import (CTAP_CREEP, SWING_STEP, Paused, Record, band_levels, centre_tap_error, ctap_creep,  # noqa: E402
                 env, pause_at, peaks, resume_commands, span_commands, window, write_setup)

DECK = HERE / "amp_step.sp"

# Band 0 at the window top with the coil's Q at its high end has the most loop gain
BAND = 0
Q = 12

# The set point moves by about 12 mV, a 4% step of the swing
STEP_CURRENT = 5e-6

# Before the step the tank runs from enable until the envelope's mean moves less than SETTLED of the
# swing and the centre tap less than CTAP_CREEP between two windows, checked every WINDOW from FLOOR,
# PRE_CHECKS times at most.
FLOOR = 100e-9
WINDOW = 10e-9
SETTLED = 1e-3
PRE_CHECKS = 40

# After the step the run goes on by PAUSE at a time from REST until the last two windows of
# FINAL_SPAN agree within FINAL_AGREE of the step, POST_CHECKS times at most.
REST = 100e-9
PAUSE = 20e-9
FINAL_SPAN = 20e-9
FINAL_AGREE = 0.05
POST_CHECKS = 15

BLOCK = 1e-9
SETTLE_BAND = 0.1
MODULATION_SPAN = 40e-9

VECTORS = ["v(tap_p)", "v(tap_n)", "v(xvco.ctap)", "v(xvco.xcore.sense)", "v(xvco.xcore.ref)"]


def envelope(waves, block=BLOCK):
    """The tap swing (the differential peak, both polarities) averaged over each block: (block
    start times, swings)."""
    t = waves["time"]
    vd = waves["v(tap_p)"] - waves["v(tap_n)"]
    times, heights = zip(peaks(t, vd), peaks(t, -vd))
    times, heights = np.concatenate(times), np.concatenate(heights)
    order = np.argsort(times)
    times, heights = times[order], heights[order]
    index = np.floor((times - t[0]) / block).astype(int)
    whole = t[0] + (index + 1) * block <= t[-1]
    index, heights = index[whole], heights[whole]
    if len(index) == 0:
        return np.zeros(0), np.zeros(0)
    counts = np.bincount(index)
    sums = np.bincount(index, heights)
    kept = np.flatnonzero(counts)
    return t[0] + kept * block, sums[kept] / counts[kept]


def span_mean(starts, swings, start, stop):
    chosen = (starts >= start) & (starts + BLOCK <= stop + 1e-15)
    if not chosen.any():
        raise ValueError(f"no swing between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return float(swings[chosen].mean())


def step_figures(starts, swings, moment, end):
    """Overshoot (% of the step), settling (s from the step into SETTLE_BAND of the step around
    the final swing) and the step in volts, from the envelope."""
    before = span_mean(starts, swings, moment - WINDOW, moment)
    final = span_mean(starts, swings, end - FINAL_SPAN, end)
    step = final - before
    if step <= 0:
        raise ValueError(f"the swing does not rise with the set point ({before:.4f} to {final:.4f} V)")
    after = starts >= moment
    excess = (swings[after] - final).max()
    overshoot = 100 * max(0.0, excess) / step
    outside = np.flatnonzero(after & (np.abs(swings - final) > SETTLE_BAND * step))
    settling = 0.0 if len(outside) == 0 else float(starts[outside[-1]] + BLOCK - moment)
    return before, final, step, overshoot, settling


def modulation(starts, swings, stop):
    """Peak-to-peak of the envelope over the MODULATION_SPAN before stop, in % of its mean."""
    chosen = (starts >= stop - MODULATION_SPAN) & (starts + BLOCK <= stop + 1e-15)
    if chosen.sum() < 2:
        raise ValueError(f"too little envelope before {stop * 1e9:.0f} ns")
    part = swings[chosen]
    return float(100 * (part.max() - part.min()) / part.mean())


def step_control(vdd, control):
    levels = band_levels(BAND, vdd)
    values = {"control": f"{control:.5f}", "qcoil": f"{Q:g}"}
    values.update({f"band{bit}": f"{levels[bit]:g}" for bit in range(4)})
    lines = [".param " + " ".join(f"{key}={value}" for key, value in values.items())]
    ceiling = FLOOR + PRE_CHECKS * WINDOW + REST + POST_CHECKS * PAUSE + 10e-9
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {' '.join(VECTORS)} v(clock)",
              pause_at(FLOOR),
              f"tran {SWING_STEP:g} {ceiling:.12e} 0 {SWING_STEP:g}",
              ".endc"]
    return "\n".join(lines) + "\n", ceiling


def run_step(folder, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_setup(folder)
    _, _, top = window(vdd)
    text, ceiling = step_control(vdd, top)
    (folder / "step.spice").write_text(text)
    part = "span.txt"
    record = Record()
    figures = {}

    with Paused(folder, DECK, "amp_step", [ceiling]) as run:
        def advance(commands):
            start = record.waves["time"][-1] if record.waves is not None else 0.0
            run.send(commands + span_commands(part, VECTORS, start))
            return record.add(read_wrdata(folder / part))

        # settle from enable, then step
        waves = advance("")
        settled = 0
        for check in range(PRE_CHECKS + 1):
            now = waves["time"][-1]
            starts, swings = envelope(waves)
            late = span_mean(starts, swings, now - WINDOW, now)
            early = span_mean(starts, swings, now - 2 * WINDOW, now - WINDOW)
            if abs(late - early) <= SETTLED * late and abs(ctap_creep(waves, WINDOW)) <= CTAP_CREEP:
                settled = 1
                break
            if check == PRE_CHECKS:
                break
            waves = advance(resume_commands(now + WINDOW))
        moment = float(waves["time"][-1])
        ctap, target, error = centre_tap_error(waves, WINDOW)
        figures.update({"pre_settled": settled, "ctap_v": ctap, "ctap_target_v": target,
                        "ctap_error_mv": 1e3 * error})
        figures["step_at_ns"] = moment * 1e9
        figures["modulation_before_pct"] = modulation(starts, swings, moment)

        # the step, then on until the swing holds
        waves = advance(f"alter istep dc = {STEP_CURRENT:g}\n" + resume_commands(moment + REST))
        held = 0
        for check in range(POST_CHECKS + 1):
            now = waves["time"][-1]
            starts, swings = envelope(waves)
            late = span_mean(starts, swings, now - FINAL_SPAN, now)
            early = span_mean(starts, swings, now - 2 * FINAL_SPAN, now - FINAL_SPAN)
            before = span_mean(starts, swings, moment - WINDOW, moment)
            if abs(late - early) <= FINAL_AGREE * abs(late - before):
                held = 1
                break
            if check == POST_CHECKS:
                break
            waves = advance(resume_commands(now + PAUSE))
        figures["post_settled"] = held
        run.send(f"wrdata record.txt {' '.join(VECTORS[:2])}\n")
    (folder / part).unlink(missing_ok=True)

    end = float(waves["time"][-1])
    before, final, step, overshoot, settling = step_figures(starts, swings, moment, end)
    figures.update({
        "swing_before_v": before,
        "swing_after_v": final,
        "step_mv": step * 1e3,
        "overshoot_pct": overshoot,
        "settling_ns": settling * 1e9,
        "modulation_after_pct": modulation(starts, swings, end),
        "run_ns": end * 1e9,
    })
    # judged after the step only, where the stop rule has let the swing settle
    figures["modulation_pct"] = figures["modulation_after_pct"]
    figures["held"] = int(settled and figures["post_settled"])
    return figures


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    figures = run_step(folder / "step", vdd)
    figures["cpu_s"] = children_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"amp_step: {error}")
