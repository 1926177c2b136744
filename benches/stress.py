#!/usr/bin/env python3
"""Device stress of the VCO and its divider load, from enable through the settled swing."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import numpy as np  # noqa: E402

from measure import column, netlist_devices, read_wrdata  # noqa: E402
from parts import children_cpu, workers  # noqa: E402
from vco import (SWING_FLOOR, SWING_PAUSE, VCO, band_levels, enable_run, env, pause_at, peaks, swing_judge,  # noqa: E402
                 window, write_setup)

DECK = HERE / "stress.sp"

# No frequency is read here, so the step is 25 points a cycle at 5 GHz, not the tuning runs' 50. The
# crests between samples are read off a parabola (crest_stress).
STEP = 8e-12

# A case runs from enable until the tank's swing has settled and held, judged by the start-up cases'
# rule (swing_judge) on their grid, and 200 ns at most. The stress figure is read from the whole record.
RUN = 200e-9

# the deck's instances whose devices are judged; the coil is a model, not a device
DUT = ["xvco tap_p tap_n vctrl band0 band1 band2 band3 ib_vco en vdd 0 vco q=12",
       "xdiv tap_p tap_n i_p i_n q_p q_n ib_div en vdd 0 div2_iq"]


def crest_stress(waves, devices):
    """Largest voltage across any two terminals of any device: (volts, device, (terminal, terminal)).
    Each device's spread is read at its crests, each the vertex of the parabola through the samples
    about it, and at the record's ends."""
    if not devices:
        raise ValueError("no devices to check for terminal stress")
    t = np.asarray(column(waves, "time"), dtype=float)

    def trace(node):
        if node == "0":
            return np.zeros(len(t))
        values = np.asarray(column(waves, node), dtype=float)
        if len(values) != len(t):
            raise ValueError(f"column {node} has {len(values)} points, time has {len(t)}")
        return values

    worst = (-1.0, None, None)
    for path, nodes in devices:
        if len(nodes) < 2:
            raise ValueError(f"device {path} has fewer than two terminals")
        stack = np.array([trace(node) for node in nodes])
        spread = stack.max(axis=0) - stack.min(axis=0)
        if not np.isfinite(spread).all():
            raise ValueError(f"device {path} has a terminal voltage that is not finite")
        moment = int(np.argmax(spread))
        value = float(spread[moment])
        at, heights = peaks(t, spread)
        if len(heights) and heights.max() > value:
            crest = int(np.argmax(heights))
            value = float(heights[crest])
            moment = int(np.argmin(np.abs(t - at[crest])))
        if value > worst[0]:
            high = int(np.argmax(stack[:, moment]))
            low = int(np.argmin(stack[:, moment]))
            first, second = sorted((high, low))
            worst = (value, path, (nodes[first], nodes[second]))
    return worst


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)

    text = Path(env("SIGNOFF_NETLIST")).read_text() + "\n" + VCO.read_text()
    devices = [(path, nodes) for path, nodes in netlist_devices(text, DUT)
               if not path.startswith("xvco.xcoil.")]
    nodes = sorted({node for _, terminals in devices for node in terminals if node != "0"})

    # band 0 and the highest band, each at both window ends
    low, _, top = window(vdd)
    cases = [(0, low), (0, top), (15, low), (15, top)]
    names = [f"stress_band{band:02d}_{control:.2f}" for band, control in cases]
    levels = [band_levels(band, vdd) for band, _ in cases]

    # one ngspice run a case, at once
    def run_case(index):
        where = folder / f"case{index}"
        where.mkdir(exist_ok=True)
        write_setup(where)
        band, control = cases[index]
        lines = [".param " + " ".join(f"band{bit}={levels[index][bit]:g}" for bit in range(4))
                 + f" control={control:.4f}",
                 ".control",
                 f"set stress_nodes = ( {' '.join(nodes)} )",
                 f"set case_step = {STEP:g}",
                 f"set case_stop = {RUN:.12e}",
                 pause_at(SWING_FLOOR),
                 ".endc"]
        (where / "case.spice").write_text("\n".join(lines) + "\n")
        (where / f"{names[index]}.txt").unlink(missing_ok=True)
        enable_run(where, DECK, "stress", ["v(tap_p)", "v(tap_n)"], swing_judge, SWING_FLOOR, SWING_PAUSE, RUN,
                   f"wrdata {names[index]}.txt $stress_nodes\n")
        return read_wrdata(where / f"{names[index]}.txt")

    with ThreadPoolExecutor(max_workers=workers(len(cases))) as pool:
        records = list(pool.map(run_case, range(len(cases))))

    worst = (-1.0, None, None)
    for name, waves in zip(names, records):
        if waves["time"][-1] < 0.99 * SWING_FLOOR:
            raise ValueError(f"{name} stops at {waves['time'][-1]:.3g} s")
        print(f"stress: {name} ran {waves['time'][-1] * 1e9:.0f} ns", file=sys.stderr)
        found = crest_stress(waves, devices)
        if found[0] > worst[0]:
            worst = found
    print(f"stress: worst {worst[1]} across {worst[2][0]} and {worst[2][1]}", file=sys.stderr)
    print(f"vmax_v = {worst[0]:.4f}")
    print(f"cpu_s = {children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"stress: {error}")
