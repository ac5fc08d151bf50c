#!/usr/bin/env python3
"""Operating points of the whole circuit at fixed codes, beside the levels of a static bench run's .dc sweep.

The decks include the header and netlist that signoff wrote for the run, and
their folders go beside the run's sweep.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loud import LSB  # noqa: E402
from loud.decks import CODE_DRIVE, simulate, whole_circuit  # noqa: E402
from loud.waves import read_columns  # noqa: E402

PROBES = "v(far) v(xdut.out_dac) v(xdut.vbp_array)"


def op_deck(header, netlist, code):
    return f"""LOUD operating point at code {code}
{whole_circuit(header, netlist)}
vcode code 0 {code}
{CODE_DRIVE}

* the sweep's options
.option klu rshunt=1e12 reltol=1e-4

.control
op
wrdata op.txt {PROBES}
.endc
.end
"""


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: op_levels.py STATIC_RUN_FOLDER CODE...")
    run = Path(sys.argv[1]).resolve()
    swept = np.loadtxt(run / "static_levels.txt")

    print("code  sweep_v  op_v  difference_uv  difference_lsb  op_out_dac_v  op_vbp_array_v  cpu_s")
    for code in map(int, sys.argv[2:]):
        folder = run / f"op{code}"
        before = os.times()
        simulate(folder, op_deck(run / "header.spice", run / "cells.spice", code))
        after = os.times()
        cpu = after.children_user + after.children_system - before.children_user - before.children_system

        table = read_columns(folder / "op.txt", 6)
        far, dac, bias = table[0, 1], table[0, 3], table[0, 5]
        level = swept[code, 1]
        print(f"{code}  {level:.7f}  {far:.7f}  {1e6 * (level - far):.2f}  {(level - far) / LSB:.5f}  {dac:.7f}  {bias:.6f}  {cpu:.0f}")


if __name__ == "__main__":
    main()
