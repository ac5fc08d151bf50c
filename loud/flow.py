"""The logic through the kit's OpenROAD-flow-scripts flow on sky130hd, and its routed figures."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from loud.bench_ramp import FIRST_EDGE, RESET_RELEASE, TOP, Ramp
from loud.logic_power import logic_power_mw
from loud.waves import figure

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "loud_logic"
PLATFORM = "sky130hd"
LIBERTY_FOLDER = "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# the flow's own corners, as in flow/config.mk
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DERATE = 0.05

STA_FIELDS = ("setup_slack_ns", "hold_slack_ns", "max_slew_violations", "max_capacitance_violations",
              "max_fanout_violations", "cell_area_um2")


def stage_folder(folder, kind):
    return folder / kind / PLATFORM / DESIGN / "base"


def route(folder: Path) -> Path:
    """Run the flow for loud_logic in `folder` and return the routed Verilog netlist."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise SystemExit("FLOW_HOME does not name the OpenROAD-flow-scripts flow folder")

    # an outer make's flags would reach the flow's own make
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", "NUM_CORES=2"]
    with open(folder / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"the flow failed with status {result.returncode}, see {folder / 'flow.log'}")

    results = stage_folder(folder, "results")
    for name in ("6_final.v", "6_final.spef", "6_final.def"):
        if not (results / name).is_file():
            raise SystemExit(f"the flow left no {name} in {results}")
    return results / "6_final.v"


# reports

def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None


def drc_count(text):
    """Violations in a detailed router's DRC report; an empty report has none."""
    count = 0
    expect = "type"
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:") and expect == "type":
            count += 1
            expect = "srcs"
        elif line.startswith("\tsrcs:") and expect == "srcs":
            expect = "bbox"
        elif re.match(r"\tbbox = \(\S+, \S+\) - \(\S+, \S+\) on Layer \S+$", line) and expect == "bbox":
            expect = "type"
        else:
            raise ValueError(f"line {number} of the DRC report is not understood: {line!r}")
    if expect != "type":
        raise ValueError("the DRC report ends inside a violation")
    return count


def antenna_count(text):
    """Nets that break the antenna rule, from the last check in the detailed route log."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ValueError("the route log does not show detailed routing completed")
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", text, re.M)
    if not nets or not pins:
        raise ValueError("the route log has no antenna check")
    if (int(nets[-1]) == 0) != (int(pins[-1]) == 0):
        raise ValueError("the route log's antenna nets and pins disagree")
    return int(nets[-1])


def die_area_um2(text):
    """Die area from a DEF's DIEAREA rectangle."""
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    if not units or not die:
        raise ValueError("the DEF has no units or no rectangular die area")
    x0, y0, x1, y1 = (int(value) for value in die.groups())
    area = (x1 - x0) * (y1 - y0) / int(units.group(1)) ** 2
    if area <= 0:
        raise ValueError("the DEF's die area is empty")
    return area


def sta_figures(text, corner):
    """Slack, limit violations and cell area from one corner's OpenSTA log."""
    if not re.search(rf"^loud corner {corner}$", text, re.M):
        raise ValueError(f"the OpenSTA log is not the {corner} corner's")
    found = {}
    for side, name in (("max", "setup_slack_ns"), ("min", "hold_slack_ns")):
        values = re.findall(rf"^worst slack {side} (\S+)$", text, re.M)
        if len(values) == 1:
            found[name] = values[0]
    for name in ("max_slew_violations", "max_capacitance_violations", "cell_area_um2"):
        values = re.findall(rf"^loud {name} (\S+)$", text, re.M)
        if len(values) == 1:
            found[name] = values[0]
    fanout = re.search(r"^loud fanout report\n(.*?)^loud end of fanout report$", text, re.M | re.S)
    slack = re.findall(r"^loud max_fanout_slack (\S+)$", text, re.M)
    if fanout and len(slack) == 1:
        found["max_fanout_violations"] = str(len(re.findall(r"^Slack\s+\S+ \(VIOLATED\)$", fanout.group(1), re.M)))
    missing = [name for name in STA_FIELDS if name not in found]
    if missing:
        raise ValueError(f"the {corner} OpenSTA log lacks {', '.join(missing)}")

    figures = {}
    for name, value in found.items():
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} in the {corner} OpenSTA log is not a number: {value!r}") from None
    if (figures["max_fanout_violations"] > 0) != (float(slack[0]) < 0):
        raise ValueError(f"the {corner} fanout report and the worst fanout slack disagree")

    # an unconstrained design reports an infinite slack
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) >= 1e6:
            raise ValueError(f"{name} at the {corner} corner is {figures[name]:g}: nothing is timed")
    return figures


def worst_of(corners):
    """Worst slack of the corners, and their limit violations summed."""
    if not corners:
        raise ValueError("no corner was timed")
    return {
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in corners.values()),
        "limit_violations": sum(figures[name] for figures in corners.values() for name in STA_FIELDS[2:5]),
    }


# timing of the routed design

def sta_script(liberty, netlist, parasitics, corner):
    return f"""read_liberty {liberty}
read_verilog {netlist}
link_design {DESIGN}
read_spef {parasitics}

# the SDC's port budgets count from the built tree
set ::clock_tree_built 1
source {SDC}
set_propagated_clock [all_clocks]
set_timing_derate -early {1 - DERATE}
set_timing_derate -late {1 + DERATE}

# set_load in the SDC is timed wrongly until the SPEF is read again
read_spef {parasitics}

puts "loud corner {corner}"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "loud max_slew_violations [sta::max_slew_violation_count]"
puts "loud max_capacitance_violations [sta::max_capacitance_violation_count]"

# sta::max_fanout_violation_count crashes this OpenSTA, so the violators are counted from the report
puts "loud max_fanout_slack [sta::max_fanout_check_slack]"
puts "loud fanout report"
report_check_types -max_fanout -violators -verbose
puts "loud end of fanout report"

set area 0.0
foreach instance [get_cells *] {{
  set area [expr {{$area + [get_property [get_lib_cells -of_objects $instance] area]}}]
}}
puts "loud cell_area_um2 [format %.3f $area]"

report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
"""


def time_corner(folder, netlist, parasitics, corner):
    liberty = Path(os.environ["PDK_ROOT"]) / LIBERTY_FOLDER / CORNERS[corner]
    script = folder / f"sta_{corner}.tcl"
    script.write_text(sta_script(liberty, netlist, parasitics, corner))
    result = subprocess.run(["sta", "-no_init", "-exit", script.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"sta_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(Error|\[ERROR)", result.stdout + result.stderr, re.M):
        raise SystemExit(f"OpenSTA failed at the {corner} corner, see {log}")
    try:
        return sta_figures(result.stdout, corner)
    except ValueError as error:
        raise SystemExit(f"{log}: {error}") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")) / "flow"
    netlist = route(folder)
    results = netlist.parent
    reports = stage_folder(folder, "reports")
    logs = stage_folder(folder, "logs")
    parasitics = results / "6_final.spef"

    try:
        drc = drc_count(read_report(reports / "5_route_drc.rpt"))
        antennas = antenna_count(read_report(logs / "5_2_route.log"))
        die = die_area_um2(read_report(results / "6_final.def"))
    except ValueError as error:
        raise SystemExit(f"flow report: {error}") from None

    corners = {corner: time_corner(folder, netlist, parasitics, corner) for corner in CORNERS}
    worst = worst_of(corners)

    power = folder / "power"
    power.mkdir(exist_ok=True)
    fall, rise, stop = Ramp(TOP).timeline()
    timing = {"first_edge_ns": FIRST_EDGE * 1e9, "reset_ns": RESET_RELEASE * 1e9,
              "fall_ns": fall * 1e9, "rise_ns": rise * 1e9, "stop_ns": stop * 1e9}
    logic = logic_power_mw(power, timing, netlist=netlist, parasitics=parasitics)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("violations", drc + antennas + worst["limit_violations"])
    figure("drc_violations", drc)
    figure("antenna_violations", antennas)
    figure("limit_violations", worst["limit_violations"])
    figure("setup_slack_ns", worst["setup_slack_ns"])
    figure("hold_slack_ns", worst["hold_slack_ns"])
    for corner, figures in corners.items():
        figure(f"setup_slack_{corner}_ns", figures["setup_slack_ns"])
        figure(f"hold_slack_{corner}_ns", figures["hold_slack_ns"])
    figure("area_um2", corners["slow"]["cell_area_um2"])
    figure("die_area_um2", die)
    figure("logic_power_mw", logic)
    figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)
    figure("peak_memory_mb", usage.ru_maxrss / 1024)
    print(f"routed netlist {netlist}", file=sys.stderr)


if __name__ == "__main__":
    main()
