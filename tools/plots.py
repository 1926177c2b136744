#!/usr/bin/env python3
"""Plots for the README from bench run folders: tuning curves and the lock transient."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import phase_error, read_wrdata  # noqa: E402


def tuning(printed, output, title, vdd):
    """printed: the VCO bench's output, whose flow_bN_ghz, fcentre_bN_ghz and fhigh_bN_ghz lines
    give each band at the window's low end, centre and high end."""
    values = {}
    for line in Path(printed).read_text().splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            values[match[1]] = float(match[2])
    top = vdd - 0.45
    controls = (0.35, 0.5 * (0.35 + top), top)
    bands = sorted(int(name[6:-4]) for name in values if re.fullmatch(r"flow_b\d+_ghz", name))
    if not bands:
        sys.exit(f"plots: {printed} has no flow_bN_ghz lines")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in bands:
        curve = [values[f"{kind}_b{band}_ghz"] for kind in ("flow", "fcentre", "fhigh")]
        axes.plot(controls, curve, marker=".", linewidth=1, color=plt.cm.viridis(band / max(bands)))
        if band in (bands[0], bands[-1]):
            axes.annotate(f"band {band}", (controls[0], curve[0]), textcoords="offset points", xytext=(4, 5 if band == bands[0] else -12), fontsize=8)
    axes.axhspan(4.90, 5.10, color="0.85", zorder=0)  # the span that the band search must cover
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("VCO frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def lock(waves_path, output, title):
    waves = read_wrdata(waves_path)
    time, ref, fb, vctrl = waves["time"], waves["v(ref)"], waves["v(fb)"], waves["v(vctrl)"]
    half = 0.5 * (ref.max() + ref.min())
    edges, errors = phase_error(time, ref, fb, half, half)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    upper.plot(edges * 1e9, errors * 1e12, marker=".", linewidth=1)
    upper.axhspan(-10, 10, color="0.85", zorder=0)
    upper.set_ylabel("fb - ref (ps)")
    upper.set_title(title, fontsize=9)
    upper.grid(alpha=0.3)
    lower.plot(time * 1e9, vctrl, linewidth=0.6)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("vctrl (V)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("tuning", "lock"))
    parser.add_argument("data", help="tuning: the VCO bench's printed figures; lock: loop/waves.txt of the loop bench (or settling/waves.txt of the settle bench)")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    parser.add_argument("--vdd", type=float, default=1.8)
    arguments = parser.parse_args()
    if arguments.kind == "tuning":
        tuning(arguments.data, arguments.output, arguments.title, arguments.vdd)
    else:
        lock(arguments.data, arguments.output, arguments.title)


if __name__ == "__main__":
    main()
