#!/usr/bin/env python3
"""RTL bench: the register sequences of pll_ctrl in Icarus around a behavioural loop."""

import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = RTL / "tb" / "pll_ctrl_tb.sv"
PREFIX = "pll_ctrl_tb "

# The cases of the bench in the order it runs them; one missing means the run stopped early
CASES = ("cold_start", "relock_write", "enable_low_bias", "enable_low_search", "enable_low_acquire",
         "enable_low_cal", "enable_low_run", "enable_low_recal", "lol_window_flag", "lol_in_cal",
         "lol_in_recal", "lockcfg", "lol_clear", "trim_force_cal", "recal_lol_relock", "recal_cut_short",
         "recal_then_relock", "misses_3_rising", "misses_3_falling", "misses_4_rising", "misses_4_falling")

# The whole bench takes about 5 s of CPU
RUN_LIMIT_S = 120


class BenchError(Exception):
    """A check that could not run."""


def read_results(text, cases=CASES):
    """Checks of the bench from its printout, as (number of checks, names that failed). Every line
    with the bench's prefix must parse, every case must start once and in order, each check must
    belong to the case before it, and the summary must agree with the check lines."""
    started, passed, failed, summary = [], [], [], []
    for line in text.splitlines():
        if not line.startswith(PREFIX):
            continue
        body = line[len(PREFIX):].rstrip()
        if match := re.fullmatch(r"case (\w+)", body):
            started.append(match.group(1))
        elif match := re.fullmatch(r"check (\w+)\.(\w+) (pass|FAIL\b.*)", body):
            if not started or match.group(1) != started[-1]:
                raise BenchError(f"check {match.group(1)}.{match.group(2)} outside its case")
            name = f"{match.group(1)}.{match.group(2)}"
            (passed if match.group(3) == "pass" else failed).append(name)
        elif match := re.fullmatch(r"checks (\d+) failures (\d+)", body):
            summary.append((int(match.group(1)), int(match.group(2))))
        else:
            raise BenchError(f"unparsed line {line!r}")
    names = passed + failed
    if len(summary) != 1:
        raise BenchError("no single summary in the bench's output")
    if tuple(started) != tuple(cases):
        missing = [name for name in cases if name not in started]
        raise BenchError(f"cases {started} against {list(cases)}; missing {missing}")
    if len(set(names)) != len(names):
        raise BenchError("a check printed twice")
    if summary[0] != (len(names), len(failed)):
        raise BenchError(f"summary {summary[0]} against {len(names)} checks and {len(failed)} failures printed")
    return len(names), failed


def run_bench(folder, bench=BENCH, rtl=RTL, limit=RUN_LIMIT_S):
    """Compile and run the bench in folder, returning its printout."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    sources = sorted(Path(rtl).glob("*.sv"))
    if not Path(bench).is_file() or not sources:
        raise BenchError(f"no bench {bench} or no SystemVerilog under {rtl}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "pll_ctrl_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), *map(str, sources)],
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()[-500:]}")
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder,
                             timeout=limit)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"vvp ran past {limit} s") from error
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}")
    return run.stdout


def main(bench=BENCH):
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_rtl_")
    try:
        checks, failed = read_results(run_bench(Path(folder) / "rtl", bench=bench))
    except BenchError as error:
        print("failures = 1")
        sys.exit(f"logic_rtl: {error}")
    for name in failed:
        print(f"logic_rtl: FAIL {name}", file=sys.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {len(failed)}")
    print(f"checks = {checks}")
    print(f"cases = {len(CASES)}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
