#!/usr/bin/env python3
"""CPU of each bench over its corners, conditions and samples, from the `cpu_s` figure that every
bench prints into its run folder's command.log under build/signoff."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_LINE = re.compile(r"^\s*cpu_s\s*=\s*([0-9.eE+-]+)\s*$")


def run_cpu(log):
    """The last cpu_s that a bench printed in one run's log, or None."""
    value = None
    for line in log.read_text(errors="replace").splitlines():
        match = CPU_LINE.match(line)
        if match:
            value = float(match.group(1))
    return value


def bench_runs(top):
    """(phase, bench) -> [(where, cpu or None)] for every command.log under top. A run folder is
    .../spec/BENCH/WHERE/command.log; the phase is the path above spec (a configuration, or a fault's
    copy of it)."""
    runs = defaultdict(list)
    for log in sorted(Path(top).rglob("command.log")):
        parts = log.parent.parts
        if "spec" not in parts:
            continue
        index = len(parts) - 1 - parts[::-1].index("spec")
        if index + 2 >= len(parts):
            continue
        phase = "/".join(parts[len(Path(top).parts):index]) or "."
        runs[(phase, parts[index + 1])].append(("/".join(parts[index + 2:]), run_cpu(log)))
    return runs


def table(runs):
    lines = ["| Phase | Bench | Runs | CPU s | Largest run s | Runs with no cpu_s |", "|---|---|---|---|---|---|"]
    total = 0.0
    for (phase, bench), items in sorted(runs.items()):
        known = [cpu for _, cpu in items if cpu is not None]
        missing = [where for where, cpu in items if cpu is None]
        total += sum(known)
        lines.append(f"| {phase} | {bench} | {len(items)} | {sum(known):.0f} | "
                     f"{max(known):.0f} | {', '.join(missing) or '-'} |" if known else
                     f"| {phase} | {bench} | {len(items)} | - | - | {', '.join(missing)} |")
    lines.append(f"| all | all | {sum(len(items) for items in runs.values())} | {total:.0f} | | |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", nargs="?", default="build/signoff")
    args = parser.parse_args()
    runs = bench_runs(args.top)
    if not runs:
        sys.exit(f"cpu_table: no bench run folders under {args.top}")
    print(table(runs))


if __name__ == "__main__":
    main()
