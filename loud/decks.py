"""Decks of the whole circuit for the command benches, and their runs."""

import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from loud import CODES
from loud.waves import figure, read_vectors

ROOT = Path(__file__).resolve().parent.parent
RAMP_UNITS = CODES - 1
# the code drive: unit_on<k> from the level of node code, k units on at level k (benches/parts/code_drive.spice)
CODE_DRIVE = (f".include {ROOT}/benches/parts/code_drive.spice\n"
              f"xdrive code {' '.join(f'unit_on{k}' for k in range(RAMP_UNITS))} code_drive")

# In the kit's HSPICE-compatible mode a .dc without event-driven instances solves every point
# afresh, through gmin stepping in this circuit; one adc_bridge that nothing reads makes it start
# each point by Newton from the point before.
# For the first maxord points after the operating point the sweep's newest state vector has never
# been written, and those points fall into gmin stepping, so maxord is 1 in these dc-only decks.
KEEP_NEWTON = """.model keep_newton adc_bridge(in_low={vdd/2} in_high={vdd/2})
akeep_newton [vdd] [keep_newton_d] keep_newton
.option maxord=1"""

GMIN_START = re.compile(r"Note: Starting (?:dynamic|true) gmin stepping")

TRIM_NOMINAL = """* trim 16
vtrim_high trim_high 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim_high trim4 1k"""

GTRIM_NOMINAL = """* gain trim 15
vgtrim_high gtrim_high 0 {vdd}
rgtrim0 gtrim_high gtrim0 1k
rgtrim1 gtrim_high gtrim1 1k
rgtrim2 gtrim_high gtrim2 1k
rgtrim3 gtrim_high gtrim3 1k
rgtrim4 gtrim4 0 1k"""

# each ngspice run of the whole circuit holds about 1.8 GB, most of it the kit's model cards
SIMULATIONS_AT_ONCE = 2


def without_shorted(netlist, copy):
    """Write netlist to copy less every transistor whose four pins are one node; return how many were left out.

    The drawn array's dummies are extracted that way and only cost load time.
    """
    kept = []
    dropped = 0
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and kept:
            kept[-1].append(line)
        else:
            kept.append([line])
    with open(copy, "w") as out:
        for lines in kept:
            tokens = " ".join([lines[0]] + [line[1:] for line in lines[1:]]).split()
            pins = [token for token in tokens[1:] if "=" not in token]
            if tokens and tokens[0][0] in "xX" and len(pins) == 5 and "fet" in pins[4].lower() and len(set(pins[:4])) == 1:
                dropped += 1
                continue
            out.write("\n".join(lines) + "\n")
    return dropped


def active_netlist(run):
    """signoff's netlist without its shorted transistors, in the run's folder."""
    netlist = run / "cells_active.spice"
    figure("shorted_transistors", without_shorted(os.environ["SIGNOFF_NETLIST"], netlist))
    return netlist


def port_lines():
    names = [f"unit_on{k}" for k in range(RAMP_UNITS)] + [f"trim{bit}" for bit in range(5)]
    return "\n".join("+ " + " ".join(names[start:start + 16]) for start in range(0, len(names), 16))


def whole_circuit(header, netlist, pins=TRIM_NOMINAL, gain_pins=GTRIM_NOMINAL):
    """The models, loud_ramp and its column load, the supply and vref through 100 ohm.

    pins and gain_pins drive the trim and gain trim inputs, trim 16 and gain trim 15 unless given.
    """
    return f"""* supply and reference through its source impedance
.include {header}
.include {netlist}
.include {ROOT}/cells/vtoi.spice
.include {ROOT}/cells/gain_trim.spice
.include {ROOT}/cells/loud_ramp.spice
.include {ROOT}/benches/parts/column_load.spice

vsupply vdd 0 {{vdd}}
vreference reference 0 0.6
rreference reference vref 100

{pins}

{gain_pins}

xdut vdd 0 vref out
{port_lines()}
+ gtrim0 gtrim1 gtrim2 gtrim3 gtrim4
+ loud_ramp
xcolumns out far column_load
"""


def code_sweep_deck(header, netlist, probes, title="LOUD settled levels of every code"):
    """A .dc sweep of the code drive over every code; writes the probes to levels.txt."""
    saved = " ".join(probes)
    return f"""{title}
{whole_circuit(header, netlist)}
vcode code 0 0
{CODE_DRIVE}
{KEEP_NEWTON}
* 1 Tohm from every node to ground, for the operating point at code 0
.option klu rshunt=1e12 reltol=1e-4

.control
save {saved}
dc vcode 0 {CODES - 1} 1
rusage all
wrdata levels.txt {saved}
.endc
.end
"""


def read_code_sweep(folder, count):
    """Level of every code from a code sweep, one array for each of its count probes."""
    codes, waves = read_vectors(folder / "levels.txt", count)
    if not np.array_equal(codes, np.arange(CODES)):
        raise SystemExit(f"{folder.name}: the sweep did not reach every code")
    return waves


def gmin_points(text):
    """Points of an ngspice log that were solved through gmin stepping."""
    return len(GMIN_START.findall(text))


def total_iterations(text):
    """ngspice's count of Newton iterations, from the one 'rusage all' report in a log."""
    found = re.findall(r"^Total iterations = (\S*)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} reports of the total iterations, expected one")
    if not found[0].isdigit():
        raise ValueError(f"total iterations '{found[0]}' is not a count")
    return int(found[0])


def sweep_effort(folder):
    """(points in gmin stepping, Newton iterations) of a .dc run from its log."""
    text = (folder / "run.log").read_text(errors="replace")
    try:
        return gmin_points(text), total_iterations(text)
    except ValueError as error:
        raise SystemExit(f"{folder.name}: {error}") from None


def simulate(folder, text):
    """Run one deck in its own folder with ngspice on one thread; fail on any error.

    Returns the CPU seconds that ngspice used.
    """
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "run.sp").write_text(text)
    log = folder / "run.log"
    began = clock.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU, which the parallel runs would otherwise mix
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"{folder.name}: ngspice exit {process.returncode} after {clock.monotonic() - began:.0f} s, {cpu:.0f} s of CPU",
          file=sys.stderr)
    if process.returncode != 0:
        raise SystemExit(f"{folder.name}: ngspice failed, see {log}")
    text = log.read_text(errors="replace")
    for marker in ("Error", "error:", "Timestep too small", "simulation interrupted"):
        if marker in text:
            raise SystemExit(f"{folder.name}: '{marker}' in {log}")
    return cpu


def simulate_all(decks, at_once=SIMULATIONS_AT_ONCE):
    """Run {folder: deck text} in the order given, at_once at a time; return {folder: CPU seconds}."""
    with ThreadPoolExecutor(max_workers=at_once) as pool:
        jobs = {folder: pool.submit(simulate, folder, text) for folder, text in decks.items()}
        return {folder: job.result() for folder, job in jobs.items()}
