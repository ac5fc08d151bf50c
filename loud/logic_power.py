"""Power of the synthesised logic from the kit's Liberty and a run's switching activity.

The activity comes from the RTL run through the ramp bench's own clock, reset
and run sequence. OpenSTA annotates the ports and registers from that VCD and
propagates the rest. The synthesised netlist has no clock tree and no wires,
so its figure covers the cells and their pin loads only. The flow bench passes
the routed netlist with its clock tree and extracted parasitics instead.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "rtl" / "loud_logic.v"
ACTIVITY_BENCH = ROOT / "build" / "rtl" / "ramp_activity_tb.vvp"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# pin loads: unit_on runs about 20 fF of wire to one cell's driver, code feeds the column bus
UNIT_ON_LOAD_PF = 0.025
CODE_LOAD_PF = 0.05


def total_power_w(report):
    """Total power in watts from an OpenSTA report_power listing."""
    for line in report.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total" and len(fields) >= 5:
            try:
                return float(fields[4])
            except ValueError:
                break
    raise ValueError("no Total row in the power report")


def logic_power_mw(run, timing, netlist=NETLIST, parasitics=None):
    """Run the activity bench and OpenSTA in `run`; timing holds the bench's instants in ns."""
    for path in (netlist, ACTIVITY_BENCH):
        if not path.is_file():
            raise SystemExit(f"{path} is missing; run make rtl")
    if parasitics is not None and not parasitics.is_file():
        raise SystemExit(f"{parasitics} is missing")
    liberty = Path(os.environ["PDK_ROOT"]) / LIBERTY
    plusargs = [f"+{name}={value:.6g}" for name, value in timing.items()]
    result = subprocess.run(["vvp", "-n", str(ACTIVITY_BENCH)] + plusargs, cwd=run,
                            capture_output=True, text=True)
    if result.returncode != 0 or not (run / "activity.vcd").is_file():
        raise SystemExit(f"activity bench failed: {result.stdout}{result.stderr}")

    # the routed tree's latency and the wires' load, read after set_load, which a SPEF read earlier would miss
    routed = "" if parasitics is None else f"read_spef {parasitics}\nset_propagated_clock [get_clocks clk]\n"

    script = run / "logic_power.tcl"
    script.write_text(f"""read_liberty {liberty}
read_verilog {netlist}
link_design loud_logic
create_clock -name clk -period 100 [get_ports clk]
set_input_transition 0.5 [all_inputs]
set_load {UNIT_ON_LOAD_PF} [get_ports unit_on*]
set_load {CODE_LOAD_PF} [get_ports code*]
{routed}read_vcd -scope ramp_activity_tb/dut activity.vcd
report_power
""")
    result = subprocess.run(["sta", "-no_init", "-exit", script.name], cwd=run, capture_output=True, text=True)
    (run / "logic_power.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(Error|\[ERROR)", result.stdout + result.stderr, re.M):
        raise SystemExit(f"OpenSTA failed, see {run / 'logic_power.log'}")
    print(result.stdout, file=sys.stderr)
    return 1e3 * total_power_w(result.stdout)
