#!/usr/bin/env python3
"""VCO range and highest-band start-up at the temperature ends, each run from enable."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from vco import BANDS, Q_NOMINAL, Q_STARTUP, env, settled_startup, startup_case, window  # noqa: E402


def settled_frequency(folder, vdd, band, control):
    _, seconds, final = settled_startup(folder, vdd, band, control, Q_NOMINAL, name=f"range_b{band:02d}")
    if seconds is None:
        raise ValueError(f"band {band} at {control:.3f} V does not oscillate")
    return final


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    low, _, top = window(vdd)

    figures = {
        "fmin_ghz": settled_frequency(folder / "range_low", vdd, BANDS - 1, low) / 1e9,
        "fmax_ghz": settled_frequency(folder / "range_high", vdd, 0, top) / 1e9,
    }
    ok, seconds, swing = startup_case(folder / "startup", vdd, BANDS - 1, low, Q_STARTUP)
    figures["startup_ok"] = ok
    figures["startup_swing_v"] = swing
    if ok:
        figures["startup_ns"] = seconds * 1e9

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"vco_temp: {error}")
