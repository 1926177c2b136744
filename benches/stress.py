#!/usr/bin/env python3
"""Device stress of the VCO and its divider load, from enable through the settled swing."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from measure import netlist_devices, read_wrdata, terminal_stress  # noqa: E402
from parts import children_cpu, workers  # noqa: E402
from vco import VCO, band_levels, enable_run, env, pause_at, swing_judge, window, write_setup  # noqa: E402

DECK = HERE / "stress.sp"
STEP = 4e-12

# A case runs from enable until the tank's swing has settled and held, judged by the start-up cases'
# rule every 5 ns from 100 ns on, and 200 ns at most. The stress figure is read from the whole record,
# and on this grid most cases end 5 to 15 ns sooner than on the start-up cases' 20 ns. A 2 ns grid can
# stop a case on the swing's dip after its first overshoot, while the swing still rises.
RUN = 200e-9
FLOOR = 100e-9
PAUSE = 5e-9

# the deck's instances whose devices are judged; the coil is a model, not a device
DUT = ["xvco tap_p tap_n vctrl band0 band1 band2 band3 ib_vco en vdd 0 vco q=12",
       "xdiv tap_p tap_n i_p i_n q_p q_n ib_div en vdd 0 div2_iq"]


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
                 pause_at(FLOOR),
                 ".endc"]
        (where / "case.spice").write_text("\n".join(lines) + "\n")
        (where / f"{names[index]}.txt").unlink(missing_ok=True)
        enable_run(where, DECK, "stress", ["v(tap_p)", "v(tap_n)"], swing_judge, FLOOR, PAUSE, RUN,
                   f"wrdata {names[index]}.txt $stress_nodes\n")
        return read_wrdata(where / f"{names[index]}.txt")

    with ThreadPoolExecutor(max_workers=workers(len(cases))) as pool:
        records = list(pool.map(run_case, range(len(cases))))

    worst = (-1.0, None, None)
    for name, waves in zip(names, records):
        if waves["time"][-1] < 0.99 * FLOOR:
            raise ValueError(f"{name} stops at {waves['time'][-1]:.3g} s")
        print(f"stress: {name} ran {waves['time'][-1] * 1e9:.0f} ns", file=sys.stderr)
        found = terminal_stress(waves, devices)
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
