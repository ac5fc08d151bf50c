#!/usr/bin/env python3
"""The datasheet's curves, drawn from the run folders of one signoff run.

    plot_datasheet.py linearity SPEC_FOLDER OUTPUT.png
    plot_datasheet.py noise SPEC_FOLDER OUTPUT.png
    plot_datasheet.py trim SPEC_FOLDER OUTPUT.png
    plot_datasheet.py gain SPEC_FOLDER OUTPUT.png
    plot_datasheet.py yield SPEC_FOLDER OUTPUT.png

SPEC_FOLDER is build/signoff/loud/spec of a run.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loud import CODES, LSB, START_TARGET  # noqa: E402
from loud.bench_trim import TRIM_TEMP  # noqa: E402
from loud.linearity import endpoint_fit  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 3.4)
DPI = 100


def linearity(spec, output):
    figure, (inl_axis, dnl_axis) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=DPI, sharex=True)
    for corner in CORNERS:
        table = read_table(spec / "static" / corner / "static_levels.txt", 3)
        if table.shape[0] != CODES:
            raise SystemExit(f"{corner}: {table.shape[0]} codes in static_levels.txt, expected {CODES}")
        _, inl, dnl = endpoint_fit(table[:, 1])
        inl_axis.plot(table[:, 0], inl, lw=0.9, color=COLOURS[corner], label=corner)
        dnl_axis.plot(table[1:, 0], dnl, lw=0.7, color=COLOURS[corner], label=corner)
    inl_axis.set_ylabel("INL (LSB)")
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_xlabel("code")
    inl_axis.set_title("static sweep at the far end, end-point fit")
    for axis in (inl_axis, dnl_axis):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, ncol=3)
    save(figure, output)


def noise(spec, output):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        table = read_table(spec / "noise" / corner / "noise.txt", 2)
        axis.loglog(table[:, 0], table[:, 1] * 1e9, lw=0.9, color=COLOURS[corner], label=corner)
    label(axis, "frequency (Hz)", "output noise (nV/rtHz)", ".noise at code 128, far end", which="both")
    save(figure, output)


def trim(spec, output):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        # columns: stage, temperature, gain code, trim code, code, level; stage 2 is the start sweep
        table = read_table(spec / "trim" / f"{corner}_temp_{TRIM_TEMP}_sample_1" / "trim_levels.txt", 6)
        search = table[(table[:, 0] == 2) & (table[:, 1] == TRIM_TEMP)]
        if not np.array_equal(search[:, 3], np.arange(32)):
            raise ValueError(f"{corner}: the start sweep at {TRIM_TEMP} C is not trim codes 0 to 31")
        axis.plot(search[:, 3], search[:, 5] * 1e3, ".-", lw=0.8, ms=4, color=COLOURS[corner],
                  label=f"{corner}, gain code {search[0, 2]:.0f}")
    codes = np.arange(32)
    axis.plot(codes, (112 + codes) * 0.6 / 255 * 1e3, lw=0.6, ls="--", color="grey", label="(112 + t) Vref / 255")
    axis.axhspan((START_TARGET - LSB) * 1e3, (START_TARGET + LSB) * 1e3, color="tab:orange", alpha=0.2,
                 lw=0, label="300 mV +- 1 LSB")
    label(axis, "trim code", "start at 27 C (mV)", "ramp start against trim code, mismatch sample 1")
    save(figure, output)


def gain(spec, output):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    codes = np.arange(32)
    for corner in CORNERS:
        table = read_table(spec / "gain" / corner / "gain_levels.txt", 4)
        if not np.array_equal(table[:, 0], codes):
            raise ValueError(f"{corner}: the gain levels are not codes 0 to 31")
        axis.plot(table[:, 0], table[:, 3] * 1e3, ".-", lw=0.8, ms=4, color=COLOURS[corner], label=corner)
    axis.plot(codes, 0.6 * 480 / (465 + codes) * 1e3, lw=0.6, ls="--", color="grey", label="480 Vref / (465 + g)")
    label(axis, "gain trim code g", "span (mV)", "span against gain trim code, codes 0 to 255 at the far end")
    save(figure, output)


def model_yield(spec, output):
    run = spec / "model" / "tt"
    compared = read_table(run / "model_inl.txt", 3)
    instances = read_table(run / "yield_inl.txt", 2)
    worst = np.abs(instances[:, 1])
    figure, (agreement, histogram) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=DPI)
    agreement.plot(compared[:, 0], compared[:, 1], lw=0.9, color="tab:blue", label="transistors")
    agreement.plot(compared[:, 0], compared[:, 2], lw=0.9, color="tab:orange", label="model")
    label(agreement, "code", "INL (LSB)", "tt without mismatch")
    histogram.hist(worst, bins=40, color="tab:blue", alpha=0.8)
    histogram.axvline(0.5, color="tab:red", lw=0.8, ls="--", label="0.5 LSB")
    label(histogram, "worst INL of an instance (LSB)", "instances", f"model, {len(worst)} instances with mismatch at tt")
    save(figure, output)


def label(axis, xlabel, ylabel, title, which="major"):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(alpha=0.3, which=which)
    axis.legend(fontsize=7)


def read_table(path, columns=None):
    """A table of numbers with '#' comment lines, as numpy and ngspice write them."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if table.size == 0 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: empty or not finite")
    if columns is not None and table.shape[1] != columns:
        raise ValueError(f"{path}: {table.shape[1]} columns, expected {columns}")
    return table


def save(figure, output):
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


PLOTS = {"linearity": linearity, "noise": noise, "trim": trim, "gain": gain, "yield": model_yield}


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        raise SystemExit(__doc__)
    try:
        PLOTS[sys.argv[1]](Path(sys.argv[2]), Path(sys.argv[3]))
    except ValueError as error:
        raise SystemExit(f"{sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
