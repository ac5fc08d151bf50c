"""Start trim of the whole ramp circuit: the production search at 27 C, then the trimmed start at 0 C and 85 C."""

import os
import resource
import sys
from pathlib import Path
from time import monotonic

import numpy as np

from loud import LSB, START_TARGET
from loud.decks import RAMP_UNITS, active_netlist, whole_circuit
from loud.session import Session, SessionError
from loud.trim import drift, pin_levels, search
from loud.waves import figure

TRIM_NOMINAL = 16
TRIM_TEMP = 27
DRIFT_TEMPS = (0, 85)

# transient timing, seconds
STEP = 5e-9
STOP = 20e-6
EDGE_DELAY = 2e-9
EDGE = 1e-9
SETTLE = 200e-9
CHECK = 50e-9
EXTEND = 100e-9
EXTENSIONS = 3
SETTLE_LIMIT = 1e-6


def pulse(before, after, delay):
    return f"[ {before:.6g} {after:.6g} {delay:.9g} {EDGE:.3g} {EDGE:.3g} 1 2 ]"


def write_deck(folder, header, netlist, vdd):
    lines = ["* code 0: the output register holds every ramp unit low through 200 ohm"]
    lines += [f"rdrive{k} unit_on{k} 0 200" for k in range(RAMP_UNITS)]

    # the search alters each pulse to move its pin with a 1 ns edge
    lines += ["", "* trim pins from the trim register through 1 kohm, nominal code at the start"]
    for bit, level in enumerate(pin_levels(TRIM_NOMINAL, vdd)):
        lines.append(f"vtrim{bit} trim_source{bit} 0 pulse({level:.6g} {level:.6g} 0 {EDGE:.3g} {EDGE:.3g} 1 2)")
        lines.append(f"rtrim{bit} trim_source{bit} trim{bit} 1k")

    deck = folder / "trim.sp"
    deck.write_text("\n".join([
        "LOUD start trim at the far end of the column load",
        whole_circuit(header, netlist, pins="\n".join(lines)),
        # 1 Tohm from every node to ground, as in the static sweep
        ".option klu rshunt=1e12 reltol=1e-5 vntol=1e-7",
        ".end",
        "",
    ]))
    write_spiceinit(folder)
    return deck


def write_spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")


class StartBench:
    """The whole circuit at code 0 in one paused transient, its trim pins moved between levels."""

    def __init__(self, session, vdd, log=sys.stderr):
        self.clock = monotonic()
        self.session = session
        self.vdd = vdd
        self.log = log
        self.code = TRIM_NOMINAL
        self.time = 0.0
        self.temp = None
        self.level = None
        self.residues = []

    def begin(self, temp, code):
        """New transient at a temperature, from the operating point at a trim code."""
        # reset ends the paused transient and keeps the mismatch draw, which was made when the deck was read
        commands = ["reset"] if self.temp is not None else []
        commands += ["delete all", f"option temp={temp}"]
        for bit, level in enumerate(pin_levels(code, self.vdd)):
            commands.append(f"alter @vtrim{bit}[pulse] = {pulse(level, level, 0)}")
        self.session.run(*commands, "save v(far)")
        self.code = code
        self.temp = temp
        self.time = 0.0
        return self.settle(0.0, f"tran {STEP:.3g} {STOP:.3g}")

    def measure(self, code):
        """Settled start after moving the trim pins to a code."""
        if code == self.code:
            return self.level
        edge = self.time + EDGE_DELAY
        commands = [f"alter @vtrim{bit}[pulse] = {pulse(before, after, edge)}" for bit, (before, after) in
                    enumerate(zip(pin_levels(self.code, self.vdd), pin_levels(code, self.vdd)))]
        self.session.run(*commands)
        self.code = code
        return self.settle(edge + EDGE)

    def settle(self, origin, start="resume"):
        end = origin + SETTLE
        check = self.advance(end - CHECK, start)
        for extension in range(EXTENSIONS + 1):
            level = self.advance(end)
            residue = abs(level - check)
            if residue <= SETTLE_LIMIT:
                break
            if extension == EXTENSIONS:
                raise SessionError(f"trim {self.code} at {self.temp} C still moved {1e6 * residue:.2f} uV in the last {1e9 * CHECK:.0f} ns")
            check = level
            end += EXTEND
        self.residues.append(residue)
        self.level = level
        points = self.session.value("length(time)")
        print(f"trim {self.code:2d} at {self.temp:3g} C: {1e3 * level:.4f} mV, moved {1e6 * residue:.3f} uV in the last {1e9 * CHECK:.0f} ns, {points:.0f} points, {monotonic() - self.clock:.1f} s", file=self.log, flush=True)
        return level

    def advance(self, until, start="resume"):
        self.session.run("delete all", f"stop when time > {until:.9g}", start)
        reached = self.session.value("time[length(time)-1]")
        if not until <= reached < STOP:
            raise SessionError(f"transient reached {reached:.4g} s, not the pause after {until:.4g} s")
        self.time = reached
        return self.session.value("v(far)[length(v(far))-1]")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = write_deck(folder, os.environ["SIGNOFF_HEADER"], active_netlist(folder), vdd)
    print(f"corner {os.environ.get('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}, "
          f"header temperature {os.environ.get('SIGNOFF_TEMP')} C; the search runs at {TRIM_TEMP} C", file=sys.stderr)

    try:
        with Session(deck) as session:
            bench = StartBench(session, vdd)
            untrimmed = bench.begin(TRIM_TEMP, TRIM_NOMINAL)
            code, trimmed, tried = search(bench.measure, START_TARGET)
            starts = {TRIM_TEMP: trimmed}
            for temp in DRIFT_TEMPS:
                starts[temp] = bench.begin(temp, code)
    except (SessionError, ValueError) as error:
        raise SystemExit(f"trim bench failed: {error}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice used {cpu.ru_utime + cpu.ru_stime:.1f} s of CPU, worst residue {1e6 * max(bench.residues):.3f} uV", file=sys.stderr)

    rows = [(TRIM_TEMP, trial, level) for trial, level in tried.items()]
    rows += [(temp, code, starts[temp]) for temp in DRIFT_TEMPS]
    np.savetxt(folder / "trim_levels.txt", np.array(rows), fmt=["%g", "%d", "%.9f"], header="temp_c trim start_v")

    figure("start_error_lsb", abs(trimmed - START_TARGET) / LSB)
    figure("drift_lsb", drift(starts) / LSB)
    figure("trim_code", code)
    figure("start_untrimmed_mv", 1e3 * untrimmed)
    figure("start_trimmed_mv", 1e3 * trimmed)
    figure("start_0c_mv", 1e3 * starts[0])
    figure("start_85c_mv", 1e3 * starts[85])


if __name__ == "__main__":
    main()
