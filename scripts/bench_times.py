#!/usr/bin/env python3
"""Runs, CPU and wall time of every bench of finished signoff runs, as a Markdown table.

CPU is the cpu_minutes figure that a command bench prints for its simulations; a
bench that prints none shows a dash. Wall time is read from the run folder's files,
from the first written to the last.
"""

import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_minutes = (\S+)\s*$", re.M)


def run_times(run):
    files = [path for path in run.rglob("*") if path.is_file()]
    if not files:
        raise SystemExit(f"{run}: no files")
    times = [path.stat().st_mtime for path in files]
    wall = (max(times) - min(times)) / 60
    log = run / "command.log"
    found = CPU.findall(log.read_text(errors="replace")) if log.is_file() else []
    return float(found[-1]) if found else None, wall


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: bench_times.py SPEC_FOLDER...")
    print("| Bench | Runs | CPU-minutes, printed | Wall minutes, all runs | Longest run, wall minutes |")
    print("|---|---|---|---|---|")
    total_cpu = 0.0
    for spec in map(Path, sys.argv[1:]):
        benches = sorted(path for path in spec.iterdir() if path.is_dir())
        if not benches:
            raise SystemExit(f"{spec}: no bench folders")
        for bench in benches:
            runs = [run_times(run) for run in sorted(path for path in bench.iterdir() if path.is_dir())]
            cpus = [cpu for cpu, _ in runs if cpu is not None]
            walls = [wall for _, wall in runs]
            cpu = f"{sum(cpus):.1f}" if len(cpus) == len(runs) and runs else "-"
            total_cpu += sum(cpus)
            print(f"| {spec.parent.name} {bench.name} | {len(runs)} | {cpu} | {sum(walls):.1f} | {max(walls, default=0):.1f} |")
    print(f"\nprinted CPU of the command benches: {total_cpu:.1f} minutes")


if __name__ == "__main__":
    main()
