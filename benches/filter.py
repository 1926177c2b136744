#!/usr/bin/env python3
"""Loop filter bench: R, C1 and C2 of the drawn filter alone by the model's fit, and the largest phase
margin that they allow."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import fit  # noqa: E402
from measure import column, read_wrdata  # noqa: E402


def largest_margin(c1, c2):
    """Phase margin (deg) of a type-II loop with this filter, with the crossover at the geometric mean
    of the zero and the pole, where it peaks: atan((b - 1) / (2 sqrt b)) with b = (C1 + C2) / C2."""
    c1, c2 = fit.finite("C1", c1, positive=True), fit.finite("C2", c2, positive=True)
    ratio = (c1 + c2) / c2
    return math.degrees(math.atan((ratio - 1) / (2 * math.sqrt(ratio))))


def measure(folder, vdd):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ValueError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "filter_setup.spice").write_text(
        f'.include "{header}"\n.include "{netlist}"\n.param vbias={fit.window(vdd)[1]:.6f}\n')
    output = folder / "filter.txt"
    output.unlink(missing_ok=True)
    with open(folder / "filter.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(HERE / "filter.sp")], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "filter.log").read_text(errors="replace")
    failed = fit.FAILED_RUN.search(text)
    if result.returncode or failed or not output.is_file():
        raise ValueError(f"the filter's AC run failed (exit {result.returncode}); see {folder / 'filter.log'}")
    waves = read_wrdata(output)
    return fit.filter_fit(column(waves, "frequency"), column(waves, "zre") + 1j * column(waves, "zim"))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    r, c1, c2, worst = measure(folder, float(os.environ["SIGNOFF_VDD"]))
    print(f"r_kohm = {r * 1e-3:.3f}")
    print(f"c1_pf = {c1 * 1e12:.3f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print(f"fit_error_pct = {worst * 100:.3f}")
    print(f"zero_mhz = {1e-6 / (2 * math.pi * r * c1):.4f}")
    print(f"pole_mhz = {1e-6 * (c1 + c2) / (2 * math.pi * r * c1 * c2):.4f}")
    print(f"margin_max_deg = {largest_margin(c1, c2):.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError) as error:
        sys.exit(f"filter: {error}")
