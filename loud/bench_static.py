"""Static code sweep of the whole circuit at the far end: INL, DNL, span and the buffer's offset change.

The 256 codes run as two staircases of 128 codes side by side, each code held
until it has settled.
"""

import os
from pathlib import Path

import numpy as np

from loud import CODES
from loud.decks import HALVES, active_netlist, read_staircase, simulate_all, staircase_deck
from loud.linearity import endpoint_fit, worst
from loud.waves import figure

PROBES = ["v(far)", "v(xdut.out_dac)"]


def main():
    run = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = active_netlist(run)

    simulate_all({run / f"codes{first}": staircase_deck(header, netlist, first, last, PROBES) for first, last in HALVES})
    times = os.times()
    figure("cpu_minutes", (times.children_user + times.children_system) / 60)

    halves = [read_staircase(run / f"codes{first}", first, last, len(PROBES)) for first, last in HALVES]
    far = np.concatenate([half[0] for half in halves])
    dac = np.concatenate([half[1] for half in halves])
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
