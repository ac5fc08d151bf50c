"""The drawn unit array alone into its matched load: INL at every eighth code, the drawn site map and its coupling to vbp.

The gate line vbp is biased through vtoi's 100 kohm filter from its 15 reference
units diode-connected on a bench current, and the codes run as one .dc sweep on the
extracted array reduced for operating points (loud.dcreduce).
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from loud import CODES
from loud import dcreduce
from loud.decks import CODE_DRIVE, KEEP_NEWTON, ROOT, TRIM_NOMINAL, port_lines, simulate, sweep_effort
from loud.linearity import endpoint_fit, worst
from loud.sitemap import NetlistError, bowl, coupling, linear_gradient, net_coupling, read_netlist, site_map, worst_inl
from loud.waves import figure, read_vectors

ARRAY_CODES = list(range(0, CODES, 8)) + [CODES - 1]
PROBES = ["v(out)", "v(vbp)"]


def defines_unit_cell(netlist):
    return bool(re.search(r"^\s*\.subckt\s+unit_cell\s", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE))


def array_circuit(header, netlist, unit_cell_defined):
    """The array on a loop-free bias, matched_resistors on out, and the unit_on lines driven by code."""
    # the netlist carries unit_cell when unit_cell is a listed cell, and the reference units need it
    unit_cell = "" if unit_cell_defined else f".include {ROOT}/cells/unit_cell.spice"
    register_wires = "\n".join(f"cwire_unit{k} unit_on{k} 0 20f" for k in range(CODES - 1))
    return f"""* supply
.include {header}
.include {netlist}
{unit_cell}
.include {ROOT}/cells/matched_resistors.spice
.include {ROOT}/benches/parts/array_bias.spice

vsupply vdd 0 {{vdd}}

{TRIM_NOMINAL}

* The reference current is what vtoi would force: 0.6 V across a reference segment of its
* own matched_resistors. vtoi's loop is left out, because it takes eight times the iterations.
vsegment segment 0 0.6
xsegment segment 0 0 matched_resistors
freference vbias 0 vsegment -1
xbias vdd 0 vbias vbp vcp array_bias

xarray vdd 0 vbp vcp out 0
{port_lines()}
+ unit_array
xresistors unused out 0 matched_resistors
vunused unused 0 0

* output register wires, outside the drawn array
{register_wires}

* codes 0, 8, ..., 248 and 255
vstep step 0 0
bcode code 0 v = min(8 * v(step), {CODES - 1})
{CODE_DRIVE}
"""


def sweep_deck(title, circuit, probes):
    saved = " ".join(probes)
    return f"""{title}
{circuit}
* The operating point also solves with vbias and vbp near -145 kV (seen at ss_cold): the sources
* are then fully on and the cascodes alone set the currents, and no model clamps a gate line.
.nodeset v(vbias)=0.5 v(vbp)=0.5
{KEEP_NEWTON}
.option klu rshunt=1e12 reltol=1e-4

.control
save {saved}
dc vstep 0 {len(ARRAY_CODES) - 1} 1
rusage all
wrdata levels.txt {saved}
.endc
.end
"""


def inside_supply(waves, vdd):
    for name, wave in waves.items():
        if not np.all((wave > 0) & (wave < vdd)):
            raise SystemExit(f"array: v({name}) leaves the supply, so the sweep holds a false operating point")


def drawn_map(netlist):
    """Site map, gradient INL and vbp coupling of the extracted array; exits on any fault in the map."""
    try:
        extracted = read_netlist(netlist)
        sites = site_map(extracted)
        return {
            "gradient_x_inl_lsb": worst_inl(sites, linear_gradient("x")),
            "gradient_y_inl_lsb": worst_inl(sites, linear_gradient("y")),
            "bowl_inl_lsb": worst_inl(sites, bowl()),
            "vbp_coupling_ff": 1e15 * coupling(extracted, "vbp"),
            "vcp_coupling_ff": 1e15 * coupling(extracted, "vcp"),
            "out_vbp_coupling_ff": 1e15 * net_coupling(extracted, "out", "vbp"),
        }
    except NetlistError as error:
        raise SystemExit(f"array: drawn site map: {error}")


def main():
    run = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    # the map is read from the netlist alone, so it runs as a bench of its own that takes seconds
    if "--map" in sys.argv[1:]:
        for name, value in drawn_map(netlist).items():
            figure(name, value)
        return

    # a schematic netlist defines unit_cell and has no wiring to reduce
    schematic = defines_unit_cell(netlist)
    if not schematic:
        try:
            extracted = dcreduce.read(netlist)
            reduced = dcreduce.reduce(extracted)
        except dcreduce.NetlistError as error:
            raise SystemExit(f"array: reduction of the extracted netlist: {error}")
        netlist = run / "unit_array_dc.spice"
        with open(netlist, "w") as out:
            dcreduce.write(extracted, *reduced, out)
        figure("dc_resistors", len(reduced[1]))

    title = "LOUD unit array alone, operating point of every eighth code and code 255"
    cpu = simulate(run / "levels", sweep_deck(title, array_circuit(header, netlist, schematic), PROBES))
    figure("cpu_minutes", cpu / 60)
    gmin, iterations = sweep_effort(run / "levels")
    figure("gmin_points", gmin)
    figure("dc_iterations", iterations)

    steps, (out, vbp) = read_vectors(run / "levels" / "levels.txt", len(PROBES))
    if not np.array_equal(steps, np.arange(len(ARRAY_CODES))):
        raise SystemExit("array: the sweep did not reach every code")
    inside_supply({"out": out, "vbp": vbp}, float(os.environ["SIGNOFF_VDD"]))
    lsb, inl, _ = endpoint_fit(out, np.array(ARRAY_CODES))
    figure("inl_lsb", abs(worst(inl)))
    figure("inl_code", float(ARRAY_CODES[int(np.argmax(np.abs(inl)))]))
    figure("start_mv", 1e3 * out[0])
    figure("span_mv", 1e3 * (out[-1] - out[0]))
    figure("vbp_change_mv", 1e3 * (vbp.max() - vbp.min()))
    np.savetxt(run / "array_levels.txt", np.column_stack([ARRAY_CODES, out, vbp, inl]), header="code out_v vbp_v inl_lsb")


if __name__ == "__main__":
    main()
