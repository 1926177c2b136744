#!/usr/bin/env python3
"""I/Q divider and feedback divider in the VCO chain from enable, at the corner's transistors with the
passives at either end of the kit's range."""

import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import numpy as np  # noqa: E402

from measure import column, crossings  # noqa: E402
from parts import children_cpu  # noqa: E402
from vco import (SWING_FLOOR, SWING_PAUSE, SWING_STEP, VCO, band_levels, enable_run, env, pause_at,  # noqa: E402
                 swing_start)

DECK = HERE / "divider.sp"
RATIO = 32
BAND = 8
Q_COIL = 11

# The feedback clock is judged over five of its periods once the tank's swing holds, so the run
# ends 32 ns after that, and at 400 ns at most.
WINDOW = 32e-9
CEILING = 400e-9

VECTORS = ["v(tap_p)", "v(tap_n)", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(fb)"]
OUTPUTS = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"]

# The kit's passive corner is chosen by three lines of its model header: the resistor and capacitor
# parameter files and the matching rescap files.
PASSIVE_LINES = {
    "res": re.compile(r"(parameters_res_)(\w+?)(\.spice)"),
    "cap": re.compile(r"(parameters_cap_)(\w+?)(\.spice)"),
    "rescap": re.compile(r"(rescap/res_)(\w+?)(__cap_)(\w+?)(__lin)?(\.spice)"),
}
# parameter file's name and rescap file's name of each passive corner
PASSIVE_NAMES = {-1: ("low", "low"), 0: ("nom", "typical"), 1: ("high", "high")}


def crossed_header(text, passives):
    """The corner's model header with the kit's resistors and capacitors moved to their low (-1),
    typical (0) or high (1) corner, or left as they are (None)."""
    if passives is not None and passives not in PASSIVE_NAMES:
        raise ValueError(f"passives must be -1, 0 or 1, not {passives!r}")
    counts = {name: len(pattern.findall(text)) for name, pattern in PASSIVE_LINES.items()}
    if counts["res"] != 1 or counts["cap"] != 1 or counts["rescap"] != 2:
        raise ValueError(f"the header names its passive corner {counts} times (res, cap, rescap), "
                         "not once, once and twice")
    if passives is None:
        return text
    parameters, rescap = PASSIVE_NAMES[passives]
    text = PASSIVE_LINES["res"].sub(rf"\g<1>{parameters}\3", text)
    text = PASSIVE_LINES["cap"].sub(rf"\g<1>{parameters}\3", text)
    return PASSIVE_LINES["rescap"].sub(lambda match: f"{match[1]}{rescap}{match[3]}{rescap}{match[5] or ''}{match[6]}",
                                       text)


def divide_ratio(waves, start, stop, vdd):
    """Tank cycles per feedback cycle over the span: the feedback's mean period over the tank's."""
    t = column(waves, "time")
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 10:
        raise ValueError(f"too few points from {start:.4g} to {stop:.4g} s for the divide ratio")
    tank = column(waves, "v(tap_p)")[inside] - column(waves, "v(tap_n)")[inside]
    tank_edges = crossings(t[inside], tank, 0.0)
    fb_edges = crossings(t[inside], column(waves, "v(fb)")[inside], 0.5 * vdd)
    if len(tank_edges) < 2:
        raise ValueError(f"the tank has {len(tank_edges)} rising edges from {start:.4g} to {stop:.4g} s")
    if len(fb_edges) < 2:
        return 0.0
    return float(np.diff(fb_edges).mean() / np.diff(tank_edges).mean())


def output_swing(waves, start, stop):
    """Smallest peak-to-peak of the four divider outputs over the span: (volts, output)."""
    t = column(waves, "time")
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 10:
        raise ValueError(f"too few points from {start:.4g} to {stop:.4g} s for the output swing")
    swings = {name: float(np.ptp(column(waves, name)[inside])) for name in OUTPUTS}
    name = min(swings, key=swings.get)
    return swings[name], name


class Judge:
    """Runs on until the tank's swing holds and the window after that is in the record."""

    def __init__(self):
        self.held_at = None

    def __call__(self, waves, last):
        seconds, _ = swing_start(waves, steady=True)
        end = waves["time"][-1]
        if seconds is not None and self.held_at is None:
            self.held_at = end
        if self.held_at is not None and end >= self.held_at + WINDOW:
            return end
        return end if last else None


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    passives = os.environ.get("SIGNOFF_PASSIVES")
    passives = int(float(passives)) if passives else None
    folder.mkdir(parents=True, exist_ok=True)

    header = crossed_header(Path(env("SIGNOFF_HEADER")).read_text(), passives)
    (folder / "header.spice").write_text(header)
    (folder / "setup.spice").write_text(
        f'.include "header.spice"\n.include "{env("SIGNOFF_NETLIST")}"\n.include "{VCO}"\n')

    # band 8 at the clamp's level
    levels = band_levels(BAND, vdd)
    control = 8 / 17 * vdd
    lines = [".param " + " ".join(f"band{bit}={levels[bit]:g}" for bit in range(4))
             + f" control={control:.5f} qcoil={Q_COIL}",
             ".control",
             f"set divider_step = {SWING_STEP:g}",
             f"set divider_stop = {CEILING:.12e}",
             f"set divider_vectors = ( {' '.join(VECTORS)} )",
             pause_at(SWING_FLOOR),
             ".endc"]
    (folder / "case.spice").write_text("\n".join(lines) + "\n")

    judge = Judge()
    waves, end = enable_run(folder, DECK, "divider", VECTORS, judge, SWING_FLOOR, SWING_PAUSE, CEILING)
    start = end - WINDOW
    ratio = divide_ratio(waves, start, end, vdd)
    swing, output = output_swing(waves, start, end)
    print(f"divider: judged from {start * 1e9:.1f} to {end * 1e9:.1f} ns, passives "
          f"{'of the corner' if passives is None else PASSIVE_NAMES[passives][0]}, "
          f"smallest swing on {output}", file=sys.stderr)
    print(f"ratio = {ratio:.5g}")
    print(f"swing_v = {swing:.4g}")
    print(f"tank_settled = {int(judge.held_at is not None)}")
    print(f"run_ns = {end * 1e9:.4g}")
    print(f"cpu_s = {children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"divider: {error}")
