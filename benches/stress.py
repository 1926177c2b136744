#!/usr/bin/env python3
"""Device stress of the VCO, the I/Q path and the feedback divider, from enable through the settled swing."""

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

# The tank cases run from enable until the tank's swing has settled and held, judged by the
# start-up cases' rule (swing_judge) on their grid, and 200 ns at most; the divider carries 40 fF a
# side in place of the I/Q path. The path case has the whole I/Q path and feedback divider, with the detector's enable
# rising and falling, and runs through those edges only. Each figure is read from the whole record.
RUN = 200e-9
PATH_RUN = 60e-9
PATH_DECK = HERE / "stress_path.sp"

# the decks' instances whose devices are judged; the coil is a model, not a device
TANK_DUT = ["xvco tap_p tap_n vctrl band0 band1 band2 band3 ib_vco en_vco vdd 0 vco q=12",
            "xdiv tap_p tap_n i_p i_n q_p q_n ib_div en_div vdd 0 div2_iq"]
PATH_DUT = TANK_DUT + ["xbias vdd 0 en_bias ib_vco ib_div ib_buf ib_cp ib_det bias",
                       "xtrim i_p i_n q_p q_n trim0 trim1 trim2 trim3 trim4 vdd 0 iq_trim",
                       "xbuf i_p i_n q_p q_n oi_p oi_n oq_p oq_n ib_buf vdd 0 iq_buf",
                       "xdet oi_p oi_n oq_p oq_n avg_p avg_n ib_det en_det vdd 0 iq_detector",
                       "xdiv2 i_p i_n half_p half_n ib_div vdd 0 div2",
                       "xcml half_p half_n clk_div8 vdd 0 cml2cmos",
                       "xtspc clk_div8 fb vdd 0 tspc_div8"]

# vmax_v judges the VCO, the I/Q divider and the detector's enable inverter and switches; path_vmax_v
# every other device of the path case
DETECTOR_ENABLE = ("xdet.xm24", "xdet.xm25", "xdet.xm26", "xdet.xm27")


def partition(devices):
    """(devices that vmax_v judges, the others)."""
    judged = [(path, nodes) for path, nodes in devices
              if path.startswith(("xvco.", "xdiv.")) or path in DETECTOR_ENABLE]
    return judged, [(path, nodes) for path, nodes in devices if (path, nodes) not in judged]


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


def judged(text, top):
    devices = [(path, nodes) for path, nodes in netlist_devices(text, top) if not path.startswith("xvco.xcoil.")]
    return devices, sorted({node for _, terminals in devices for node in terminals if node != "0"})


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)

    text = Path(env("SIGNOFF_NETLIST")).read_text() + "\n" + VCO.read_text()
    tank_devices, tank_nodes = judged(text, TANK_DUT)
    path_devices, path_nodes = judged(text, PATH_DUT)

    # band 0 and the highest band, each at both window ends, then the path case in band 0 at the top
    low, _, top = window(vdd)
    cases = [(0, low), (0, top), (15, low), (15, top), (0, top)]
    names = [f"stress_band{band:02d}_{control:.2f}" for band, control in cases[:-1]] + ["stress_path"]
    levels = [band_levels(band, vdd) for band, _ in cases]

    # one ngspice run a case, at once
    def run_case(index):
        where = folder / f"case{index}"
        where.mkdir(exist_ok=True)
        write_setup(where)
        band, control = cases[index]
        path = names[index] == "stress_path"
        nodes = path_nodes if path else tank_nodes
        lines = [".param " + " ".join(f"band{bit}={levels[index][bit]:g}" for bit in range(4))
                 + f" control={control:.4f}",
                 ".control",
                 f"set stress_nodes = ( {' '.join(nodes)} )",
                 f"set case_step = {STEP:g}",
                 f"set case_stop = {PATH_RUN if path else RUN:.12e}"]
        if not path:
            lines.append(pause_at(SWING_FLOOR))
        (where / "case.spice").write_text("\n".join(lines + [".endc"]) + "\n")
        (where / f"{names[index]}.txt").unlink(missing_ok=True)
        finish = f"wrdata {names[index]}.txt $stress_nodes\n"
        if path:
            enable_run(where, PATH_DECK, "stress", ["v(tap_p)", "v(tap_n)"], lambda waves, last: last, PATH_RUN,
                       PATH_RUN, PATH_RUN, finish)
        else:
            enable_run(where, DECK, "stress", ["v(tap_p)", "v(tap_n)"], swing_judge, SWING_FLOOR, SWING_PAUSE, RUN,
                       finish)
        return read_wrdata(where / f"{names[index]}.txt")

    with ThreadPoolExecutor(max_workers=workers(len(cases))) as pool:
        records = list(pool.map(run_case, range(len(cases))))

    path_judged, path_other = partition(path_devices)
    worst = (-1.0, None, None)
    for name, waves in zip(names, records):
        path = name == "stress_path"
        if waves["time"][-1] < 0.99 * (PATH_RUN if path else SWING_FLOOR):
            raise ValueError(f"{name} stops at {waves['time'][-1]:.3g} s")
        print(f"stress: {name} ran {waves['time'][-1] * 1e9:.0f} ns", file=sys.stderr)
        found = crest_stress(waves, path_judged if path else tank_devices)
        print(f"stress: {name} worst {found[1]} across {found[2][0]} and {found[2][1]}, {found[0]:.4f} V",
              file=sys.stderr)
        if found[0] > worst[0]:
            worst = found
        if path:
            other = crest_stress(waves, path_other)
            print(f"stress: {name} worst of the other devices {other[1]} across {other[2][0]} and {other[2][1]}",
                  file=sys.stderr)
    print(f"stress: worst {worst[1]} across {worst[2][0]} and {worst[2][1]}", file=sys.stderr)
    print(f"vmax_v = {worst[0]:.4f}")
    print(f"path_vmax_v = {other[0]:.4f}")
    print(f"cpu_s = {children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"stress: {error}")
