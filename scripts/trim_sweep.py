#!/usr/bin/env python3
"""Start of the ramp at every trim code, from the deck of one trim bench run.

The search of the trim bench measures six codes; the datasheet's curve needs
all 32. The run's deck carries its corner's header and mismatch draw, so the
sweep sees the same circuit as the search did. It runs at 27 C, outside CI.
"""

import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loud.bench_trim import TRIM_TEMP, StartBench, write_spiceinit  # noqa: E402
from loud.session import Session  # noqa: E402
from loud.trim import TRIM_BITS  # noqa: E402

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "loud.limits.toml"


def corner_vdd(run):
    """Supply of the corner that a run folder is named after (tt_temp_27_sample_1 is tt)."""
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    for corner in sorted(corners, key=lambda corner: -len(corner["name"])):
        if run.name == corner["name"] or run.name.startswith(corner["name"] + "_"):
            return float(corner["vdd"])
    raise SystemExit(f"{run.name} names no corner of {LIMITS.name}")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: trim_sweep.py TRIM_RUN_FOLDER OUTPUT_FOLDER")
    run, output = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    if not (run / "trim.sp").is_file():
        raise SystemExit(f"{run} holds no trim.sp")
    vdd = corner_vdd(run)
    output.mkdir(parents=True, exist_ok=True)
    shutil.copy(run / "trim.sp", output / "trim.sp")
    write_spiceinit(output)

    with open(output / "sweep.log", "w") as log, Session(output / "trim.sp") as session:
        bench = StartBench(session, vdd, log=log)
        starts = [bench.begin(TRIM_TEMP, 0)]
        starts += [bench.measure(code) for code in range(1, 1 << TRIM_BITS)]

    np.savetxt(output / "trim_sweep.txt", np.column_stack([np.arange(len(starts)), starts]),
               fmt=["%d", "%.9f"], header=f"start at {TRIM_TEMP} C from {run}\ntrim start_v")


if __name__ == "__main__":
    main()
