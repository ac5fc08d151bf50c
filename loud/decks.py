"""Decks of the whole circuit for the command benches, and their runs."""

import os
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from loud import CODES, STATIC_EDGE, STATIC_HOLD, STATIC_SAMPLE
from loud.steps import hold_levels
from loud.waves import figure, read_vectors

ROOT = Path(__file__).resolve().parent.parent
RAMP_UNITS = CODES - 1

# the 256 codes as two staircases, the second from an operating point at code 128
HALVES = ((0, 127), (128, CODES - 1))

TRIM_NOMINAL = """* trim 16
vtrim_high trim_high 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim_high trim4 1k"""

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


def whole_circuit(header, netlist, pins=TRIM_NOMINAL):
    """The models, loud_ramp and its column load, the supply and vref through 100 ohm.

    pins drives the inputs that the deck does not drive itself, trim 16 unless given.
    """
    return f"""* supply and reference through its source impedance
.include {header}
.include {netlist}
.include {ROOT}/cells/vtoi.spice
.include {ROOT}/cells/loud_ramp.spice
.include {ROOT}/benches/parts/column_load.spice

vsupply vdd 0 {{vdd}}
vreference reference 0 0.6
rreference reference vref 100

{pins}

xdut vdd 0 vref out
{port_lines()}
+ loud_ramp
xcolumns out far column_load
"""


def staircase_deck(header, netlist, first, last, probes):
    """Codes first to last, each held STATIC_HOLD, from an operating point at the first.

    Writes the probes to levels.txt with wrdata.
    """
    points = [f"0 {first}"]
    for index, code in enumerate(range(first + 1, last + 1), 1):
        start = index * STATIC_HOLD
        points.append(f"{start * 1e9:.6g}n {code - 1} {(start + STATIC_EDGE) * 1e9:.6g}n {code}")
    staircase = "\n".join("+ " + point for point in points)
    units = " ".join(f"unit_on{k}" for k in range(RAMP_UNITS))
    stop = (last - first + 1) * STATIC_HOLD
    saved = " ".join(probes)
    return f"""LOUD settled levels of codes {first} to {last}, slow staircase
{whole_circuit(header, netlist)}
.include {ROOT}/benches/parts/code_drive.spice
vstaircase code 0 pwl(
{staircase}
+ )
xdrive code {units} code_drive

* A .dc sweep of this circuit falls into gmin stepping at every code, so each code is
* held until it has settled; rshunt helps the one operating point at the start.
.option klu rshunt=1e12 reltol=1e-4

.control
save {saved}
tran 1n {stop * 1e9:.6g}n 0 100n
wrdata levels.txt {saved}
.endc
.end
"""


def read_staircase(folder, first, last, count):
    """Settled level of each code of a staircase run, one array for each of its count probes."""
    time, waves = read_vectors(folder / "levels.txt", count)
    return [hold_levels(time, wave, STATIC_HOLD, STATIC_SAMPLE, last - first + 1) for wave in waves]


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
