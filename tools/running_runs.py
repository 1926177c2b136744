#!/usr/bin/env python3
"""The bench runs still going under a folder: bench, where, wall so far, CPU of their live processes
and the tail of each run's log. CI prints it when it stops an overlong sign-off."""

import argparse
import os
import sys
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def uptime():
    return float(Path("/proc/uptime").read_text().split()[0])


def process(pid):
    """(cwd, seconds since start, CPU seconds) of one process, or None once it has gone."""
    try:
        cwd = os.readlink(f"/proc/{pid}/cwd")
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    fields = stat[stat.rindex(")") + 2:].split()
    # utime, stime and starttime are fields 14, 15 and 22 of stat, counted from the state (field 3)
    cpu = (int(fields[11]) + int(fields[12])) / TICKS
    wall = uptime() - int(fields[19]) / TICKS
    return cwd, wall, cpu


def run_folder(cwd, top):
    """The run folder .../spec/BENCH/WHERE that holds cwd, or None."""
    path = Path(cwd)
    try:
        path.relative_to(top)
    except ValueError:
        return None
    parts = path.parts
    if "spec" not in parts:
        return None
    index = len(parts) - 1 - parts[::-1].index("spec")
    if index + 2 >= len(parts):
        return None
    return Path(*parts[:index + 3])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", nargs="?", default="build/signoff")
    parser.add_argument("--lines", type=int, default=8)
    args = parser.parse_args()
    top = Path(args.top).resolve()

    runs = defaultdict(lambda: [0.0, 0.0, 0])
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        found = process(int(entry))
        if found is None:
            continue
        folder = run_folder(found[0], top)
        if folder is None:
            continue
        run = runs[folder]
        run[0] = max(run[0], found[1])
        run[1] += found[2]
        run[2] += 1

    if not runs:
        print(f"running_runs: no bench process has its folder under {top}")
        return
    for folder, (wall, cpu, count) in sorted(runs.items(), key=lambda item: -item[1][0]):
        bench, where = folder.parts[-2], folder.parts[-1]
        print(f"still running: {bench} {where}: {wall:.0f} s of wall, {cpu:.0f} s of CPU in {count} live "
              f"processes ({folder.relative_to(top)})")
        log = folder / "command.log"
        if log.exists():
            for line in log.read_text(errors="replace").splitlines()[-args.lines:]:
                print(f"    {line}")
        else:
            print("    (no command.log yet)")


if __name__ == "__main__":
    try:
        main()
    except OSError as error:
        sys.exit(f"running_runs: {error}")
