#!/usr/bin/env python3
"""VCO range and highest-band start-up at the temperature ends."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from parts import children_cpu, workers  # noqa: E402
from vco import BANDS, Q_STARTUP, SWING_STEP, env, measure_bands, startup_state, window  # noqa: E402


def tuning_point(folder, vdd, band, neighbour, control, presets):
    """Frequency (Hz) and swing (V) of one tuning point, reached from the settled
    neighbouring band at the same control, as in the tuning table's stepped run, with the band held
    until its swing has settled too."""
    freq, _, swing, extensions = measure_bands(folder, vdd, [neighbour, band], [control], hold=[band],
                                               presets=presets)
    return freq[1, 0], swing[1, 0], int(extensions.sum())


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    low, _, top = window(vdd)

    # The start-up from enable with Q at its low end runs on until the centre tap holds, and its end
    # state gives both range points their presets. It reads no frequency, so it runs on the coarser step.
    ok, seconds, swing, presets, state = startup_state(folder / "startup", vdd, BANDS - 1, low, Q_STARTUP,
                                                       step=SWING_STEP)
    if presets is None:
        raise ValueError("band 15 does not start from enable at the window bottom, so the range points have "
                         "no presets")
    runs = [(folder / "range_low", vdd, BANDS - 1, BANDS - 2, low, presets),
            (folder / "range_high", vdd, 0, 1, top, presets)]
    with ThreadPoolExecutor(max_workers=workers(len(runs))) as pool:
        (fmin, swing_low, extensions_low), (fmax, swing_high, extensions_high) = \
            [future.result() for future in [pool.submit(tuning_point, *arguments) for arguments in runs]]

    figures = {
        "fmin_ghz": fmin / 1e9,
        "fmax_ghz": fmax / 1e9,
        "fmin_swing_v": swing_low,
        "fmax_swing_v": swing_high,
        "swing_min_v": min(swing_low, swing_high),
        "swing_max_v": max(swing_low, swing_high),
        "dwell_extensions": extensions_low + extensions_high,
        "startup_ok": ok,
        "startup_swing_v": swing,
        **state,
    }
    if ok:
        figures["startup_ns"] = seconds * 1e9

    figures["cpu_s"] = children_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"vco_temp: {error}")
