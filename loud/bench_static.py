"""Static code sweep of the whole circuit at the far end: INL, DNL, span and the buffer's offset change.

The 256 codes run as one .dc sweep, each code's solution started from the one before.
"""

import os
from pathlib import Path

import numpy as np

from loud import CODES
from loud.decks import active_netlist, code_sweep_deck, read_code_sweep, simulate, sweep_effort
from loud.linearity import endpoint_fit, worst
from loud.waves import figure

PROBES = ["v(far)", "v(xdut.out_dac)"]


def main():
    run = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = active_netlist(run)

    cpu = simulate(run / "levels", code_sweep_deck(header, netlist, PROBES))
    figure("cpu_minutes", cpu / 60)
    gmin, iterations = sweep_effort(run / "levels")
    figure("gmin_points", gmin)
    figure("dc_iterations", iterations)

    far, dac = read_code_sweep(run / "levels", len(PROBES))
    lsb, inl, dnl = endpoint_fit(far)
    offset = far - dac
    figure("inl_lsb", abs(worst(inl)))
    figure("inl_code", float(np.argmax(np.abs(inl))))
    figure("dnl_lsb", abs(worst(dnl)))
    figure("span_mv", 1e3 * (far[-1] - far[0]))
    figure("start_mv", 1e3 * far[0])
    figure("top_mv", 1e3 * far[-1])
    figure("lsb_mv", 1e3 * lsb)
    figure("offset_change_mv", 1e3 * (offset.max() - offset.min()))
    np.savetxt(run / "static_levels.txt", np.column_stack([np.arange(CODES), far, inl]), header="code far_v inl_lsb")


if __name__ == "__main__":
    main()
