"""Reset test of the logic in Icarus, on the RTL and on the routed netlist with the kit's cell models."""

import os
import resource
import sys
from pathlib import Path

from loud.flow import route
from loud.icarus import SimulationError, compile_bench, read_count, remarks, simulate
from loud.waves import figure

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "loud_logic.sv"
BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
TOP = "reset_tb"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# the functional cell models take a unit delay; their flops start at X as the RTL's do
GATE_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")


def cell_models():
    folder = Path(os.environ["PDK_ROOT"]) / CELL_MODELS
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def count_unknowns(sources, image, defines=()):
    """Unknown output bits counted by the reset test around `sources`."""
    compile_bench([BENCH, *sources], image, TOP, defines)
    output = simulate(image, image.parent)
    print(remarks(output), end="", file=sys.stderr)
    if read_count(output, "checked") == 0:
        raise SimulationError("the reset test checked no output bit")
    return read_count(output, "unknowns")


def main():
    run = Path(os.environ["SIGNOFF_DIR"]).resolve()
    try:
        rtl = count_unknowns([RTL], run / "reset_rtl.vvp")
    except SimulationError as error:
        raise SystemExit(f"reset test on the RTL failed: {error}")
    figure("unknowns_rtl", rtl)

    netlist = route(run / "flow")
    try:
        routed = count_unknowns([netlist, *cell_models()], run / "reset_routed.vvp", GATE_DEFINES)
    except SimulationError as error:
        raise SystemExit(f"reset test on the routed netlist {netlist} failed: {error}")
    figure("unknowns_routed", routed)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"iverilog, vvp and the flow used {cpu.ru_utime + cpu.ru_stime:.1f} s of CPU", file=sys.stderr)
    figure("unknowns", rtl + routed)


if __name__ == "__main__":
    main()
