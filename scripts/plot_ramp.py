#!/usr/bin/env python3
"""Plot the far end of a ramp bench run: the whole run and a few steps at mid-code."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loud import LSB  # noqa: E402
from loud.bench_ramp import FIRST_EDGE, FIRST_STEP_EDGE, JUDGE_DELAY, PERIOD  # noqa: E402
from loud.decks import read_code_sweep  # noqa: E402
from loud.waves import read_columns  # noqa: E402

ZOOM = (100, 104)


def edge_of(code):
    """Edge that loads a code of the first ramp."""
    return FIRST_EDGE + (FIRST_STEP_EDGE + code - 1) * PERIOD


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_ramp.py RUN_FOLDER OUTPUT.png")
    run, output = Path(sys.argv[1]), Path(sys.argv[2])
    (levels,) = read_code_sweep(run / "levels", 1)

    table = read_columns(run / "ramp" / "ramp.txt", 20)
    time, far = table[:, 0], table[:, 1]

    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100)
    whole.plot(time * 1e6, far * 1e3, lw=0.8, color="tab:blue")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("far end (mV)")
    whole.set_title("full ramp, retrace and second ramp")
    whole.grid(alpha=0.3)

    first, last = ZOOM
    start = edge_of(first)
    window = (time >= start) & (time <= edge_of(last + 1))
    zoom.plot((time[window] - start) * 1e9, far[window] * 1e3, lw=0.9, color="tab:blue")
    for code in range(first, last + 1):
        edge = (edge_of(code) - start) * 1e9
        level = levels[code] * 1e3
        zoom.fill_between([edge, edge + PERIOD * 1e9], level - 500 * LSB, level + 500 * LSB, color="tab:green",
                          alpha=0.25, lw=0, label="settled level +- 0.5 LSB" if code == first else None)
        zoom.axvline(edge + JUDGE_DELAY * 1e9, color="tab:red", lw=0.6, ls="--",
                     label="edge + 60 ns" if code == first else None)
    zoom.set_xlabel(f"time from the edge of code {first} (ns)")
    zoom.set_ylabel("far end (mV)")
    zoom.set_title(f"codes {first} to {last}")
    zoom.legend(fontsize=7, loc="upper left")
    zoom.grid(alpha=0.3)

    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    main()
