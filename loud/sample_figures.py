"""Figures of a block bench run with mismatch, one row a sample, read back from each sample's run.log.

    python3 -m loud.sample_figures RUN BENCH FIGURE [FIGURE ...]

RUN is the folder given to signoff sim --out. The first figure is summed up
as its worst (largest magnitude) and its rms over the samples.
"""

import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


def read_figures(text):
    """Every "name = number" line of an ngspice log, the last value of each name."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise ValueError(f"line {number}: {name} is not a number: {field}") from None
        if math.isnan(value) or math.isinf(value):
            raise ValueError(f"line {number}: {name} = {field}")
        figures[name] = value
    return figures


def sample_logs(run, bench):
    """(corner, sample, run.log path) of every sample folder, in sample order."""
    folder = Path(run) / "spec" / bench
    found = []
    for entry in folder.iterdir() if folder.is_dir() else []:
        match = SAMPLE.match(entry.name)
        if match:
            found.append((match.group(1), int(match.group(2)), entry / "run.log"))
    if not found:
        raise ValueError(f"{folder}: no sample folders")
    return sorted(found, key=lambda item: (item[0], item[1]))


def worst_and_rms(values):
    """The value of largest magnitude, sign kept, and the root mean square."""
    if not values:
        raise ValueError("no values")
    worst = max(values, key=abs)
    rms = math.sqrt(sum(value * value for value in values) / len(values))
    return worst, rms


def table(run, bench, names):
    rows = []
    for corner, sample, log in sample_logs(run, bench):
        try:
            figures = read_figures(log.read_text())
        except OSError as error:
            raise ValueError(f"{log}: {error.strerror}") from error
        missing = [name for name in names if name not in figures]
        if missing:
            raise ValueError(f"{log}: no {', '.join(missing)}")
        rows.append((corner, sample, [figures[name] for name in names]))
    return rows


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run, bench, names = argv[0], argv[1], argv[2:]
    try:
        rows = table(run, bench, names)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("| Corner | Sample | " + " | ".join(names) + " |")
    print("|---|---|" + "---|" * len(names))
    for corner, sample, values in rows:
        print(f"| {corner} | {sample} | " + " | ".join(f"{value:.3f}" for value in values) + " |")
    worst, rms = worst_and_rms([values[0] for _, _, values in rows])
    print(f"{names[0]}: worst {worst:.3f}, rms {rms:.3f} over {len(rows)} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
