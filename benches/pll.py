#!/usr/bin/env python3
"""Fitted loop benches: the block fit at the corner, then the model, settle or loop runs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit  # noqa: E402


def main():
    benches = ("model", "settle", "loop")
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"pll: usage: pll.py {'|'.join(benches)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    params = fit.fit(folder, vdd, "all" if sys.argv[1] == "model" else "lock")

    if sys.argv[1] == "model":
        import model
        model.bench(folder, vdd, params)
    else:
        import transistor
        (transistor.settle_bench if sys.argv[1] == "settle" else transistor.loop_bench)(folder, vdd, params)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError) as error:
        sys.exit(f"pll: {error}")
