#!/usr/bin/env python3
"""VCO range and highest-band start-up at the temperature ends."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from vco import BANDS, Q_STARTUP, check_drift, env, measure_points, startup_case, window  # noqa: E402


def tuning_point(folder, vdd, band, neighbour, control):
    """Frequency (Hz) and swing (V) of one tuning point, reached from the settled
    neighbouring band at the same control as in the tuning table."""
    bands = [neighbour, band]
    freq, drift, swing, retries = measure_points(folder, vdd, bands, [control])
    check_drift(bands, [control], drift)
    return freq[1, 0], swing[1, 0], retries


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    low, _, top = window(vdd)

    fmin, swing_low, retries_low = tuning_point(folder / "range_low", vdd, BANDS - 1, BANDS - 2, low)
    fmax, swing_high, retries_high = tuning_point(folder / "range_high", vdd, 0, 1, top)
    figures = {
        "fmin_ghz": fmin / 1e9,
        "fmax_ghz": fmax / 1e9,
        "fmin_swing_v": swing_low,
        "fmax_swing_v": swing_high,
        "points_rerun": retries_low + retries_high,
    }

    # start-up from enable with Q at its low end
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
