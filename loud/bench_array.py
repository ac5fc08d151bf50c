"""The drawn unit array alone into its matched load: INL at every eighth code, the drawn site map and its coupling to vbp.

The gate line vbp is biased by vtoi through its own 100 kohm filter, and the
codes run as one settled staircase.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from loud import CODES
from loud.decks import ROOT, TRIM_NOMINAL, port_lines, read_levels, settled_staircase, simulate
from loud.linearity import endpoint_fit, worst
from loud.sitemap import NetlistError, bowl, coupling, linear_gradient, read_netlist, site_map, worst_inl
from loud.waves import figure

ARRAY_CODES = list(range(0, CODES, 8)) + [CODES - 1]
PROBES = ["v(out)", "v(vbp)"]


def array_circuit(header, netlist):
    """vtoi from a 0.6 V bench reference through 100 ohm, the array, and matched_resistors on out."""
    # the netlist carries unit_cell when unit_cell is a listed cell, and vtoi's reference units need it
    defined = re.search(r"^\s*\.subckt\s+unit_cell\s", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE)
    unit_cell = "" if defined else f".include {ROOT}/cells/unit_cell.spice"
    register_wires = "\n".join(f"cwire_unit{k} unit_on{k} 0 20f" for k in range(CODES - 1))
    return f"""* supply and reference through its source impedance
.include {header}
.include {netlist}
{unit_cell}
.include {ROOT}/cells/miller_amp.spice
.include {ROOT}/cells/vtoi.spice
.include {ROOT}/cells/matched_resistors.spice

vsupply vdd 0 {{vdd}}
vreference reference 0 0.6
rreference reference vref 100

{TRIM_NOMINAL}

xbias vdd 0 vref rbias vbp vcp nbias vtoi
xarray vdd 0 vbp vcp out 0
{port_lines()}
+ unit_array
xresistors rbias out 0 matched_resistors

* output register wires, outside the drawn array
{register_wires}
"""


def drawn_map(netlist):
    """Site map, gradient INL and vbp coupling of the extracted array; exits on any fault in the map."""
    try:
        extracted = read_netlist(netlist)
        sites = site_map(extracted)
    except NetlistError as error:
        raise SystemExit(f"array: drawn site map: {error}")
    return {
        "gradient_x_inl_lsb": worst_inl(sites, linear_gradient("x")),
        "gradient_y_inl_lsb": worst_inl(sites, linear_gradient("y")),
        "bowl_inl_lsb": worst_inl(sites, bowl()),
        "vbp_coupling_ff": 1e15 * coupling(extracted, "vbp"),
        "vcp_coupling_ff": 1e15 * coupling(extracted, "vcp"),
    }


def main():
    run = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    # the schematic has no drawn site map; only a designing run on it asks for the levels alone
    layout = None if "--levels-only" in sys.argv[1:] else drawn_map(netlist)

    title = "LOUD unit array alone, settled levels of every eighth code and code 255"
    simulate(run / "levels", settled_staircase(title, array_circuit(header, netlist), ARRAY_CODES, PROBES))
    times = os.times()
    figure("cpu_minutes", (times.children_user + times.children_system) / 60)

    out, vbp = read_levels(run / "levels", len(ARRAY_CODES), len(PROBES))
    lsb, inl, _ = endpoint_fit(out, np.array(ARRAY_CODES))
    figure("inl_lsb", abs(worst(inl)))
    figure("inl_code", float(ARRAY_CODES[int(np.argmax(np.abs(inl)))]))
    figure("start_mv", 1e3 * out[0])
    figure("span_mv", 1e3 * (out[-1] - out[0]))
    figure("vbp_change_mv", 1e3 * (vbp.max() - vbp.min()))
    np.savetxt(run / "array_levels.txt", np.column_stack([ARRAY_CODES, out, vbp, inl]), header="code out_v vbp_v inl_lsb")

    for name, value in (layout or {}).items():
        figure(name, value)


if __name__ == "__main__":
    main()
