#!/usr/bin/env python3
"""Run a command and print the CPU time of it and every process under it, with its wall time."""

import resource
import subprocess
import sys
import time


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: cpu_total.py COMMAND [ARGUMENT...]")
    began = time.monotonic()
    status = subprocess.call(sys.argv[1:])
    # every process below was waited for by its parent, so its CPU is counted here
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (usage.ru_utime + usage.ru_stime) / 60
    wall = (time.monotonic() - began) / 60
    print(f"CPU of '{' '.join(sys.argv[1:])}' and every process it ran: {cpu:.1f} CPU-minutes in {wall:.1f} minutes of wall time, exit {status}")
    sys.exit(status)


if __name__ == "__main__":
    main()
