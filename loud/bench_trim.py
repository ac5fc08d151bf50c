"""Start trim of the whole ramp circuit: the production search at 27 C, then the trimmed start from 0 C to 85 C.

Every trial is a DC solution at code 0. One .dc sweep of the trim register
over its 32 codes, in Gray order so that one pin moves a step, gives the
starts that the search reads, and a second sweep of the temperature at the
trimmed code gives the drift.
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from loud import LSB, START_TARGET, gray_to_binary
from loud.decks import KEEP_NEWTON, RAMP_UNITS, active_netlist, gmin_points, total_iterations, whole_circuit
from loud.session import Session, SessionError
from loud.trim import TRIM_BITS, drift, search
from loud.waves import figure, read_vectors

TRIM_NOMINAL = 16
TRIM_TEMP = 27
TRIM_CODES = 1 << TRIM_BITS
# 0 C to 85 C in steps of 5 C
DRIFT_SWEEP = (0, 85, 5)


def trim_register(code=TRIM_NOMINAL):
    """The trim register through 1 kohm a pin, its code the Gray code of the voltage of vtrim_step.

    A .dc sweep of vtrim_step in whole steps then moves one trim pin at a time.
    """
    lines = [f"vtrim_step trim_step 0 {gray_to_binary(code)}"]
    for bit in range(TRIM_BITS):
        # bit b of the Gray code is bit b of the step xor bit b + 1
        low, high = (f"(floor((v(trim_step) + 0.5) / {1 << shift}) - 2 * floor((v(trim_step) + 0.5) / {2 << shift}))"
                     for shift in (bit, bit + 1))
        lines.append(f"btrim{bit} trim_source{bit} 0 v = {{vdd}} * ({low} + {high} - 2 * {low} * {high})")
        lines.append(f"rtrim{bit} trim_source{bit} trim{bit} 1k")
    return lines


def write_deck(folder, header, netlist):
    lines = ["* code 0: the output register holds every ramp unit low through 200 ohm"]
    lines += [f"rdrive{k} unit_on{k} 0 200" for k in range(RAMP_UNITS)]
    lines += ["", "* trim register"] + trim_register()

    deck = folder / "trim.sp"
    deck.write_text("\n".join([
        "LOUD start trim at the far end of the column load",
        whole_circuit(header, netlist, pins="\n".join(lines)),
        KEEP_NEWTON,
        "* 1 Tohm from every node to ground, as in the static sweep",
        ".option klu rshunt=1e12 reltol=1e-4",
        ".end",
        "",
    ]))
    write_spiceinit(folder)
    return deck


def write_spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")


class StartBench:
    """The whole circuit at code 0 in pipe mode, swept over the trim codes and the temperature."""

    def __init__(self, session, folder):
        self.session = session
        self.folder = Path(folder)
        self.gmin = {}

    def sweep(self, name, analysis, expected):
        """One .dc sweep of v(far); returns its sweep values and levels, and counts its points in gmin stepping."""
        before = self.stepped()
        self.session.run("save v(far)", analysis, f"wrdata {name}.txt v(far)")
        self.gmin[name] = self.stepped() - before
        try:
            values, (far,) = read_vectors(self.folder / f"{name}.txt", 1)
        except ValueError as error:
            raise SessionError(f"{name}: {error}") from None
        if values.shape != np.shape(expected) or not np.allclose(values, expected, atol=1e-9):
            raise SessionError(f"{name}: the sweep did not reach every point")
        return far

    def stepped(self):
        """Points solved through gmin stepping so far, from ngspice's log and transcript."""
        self.session.log.flush()
        text = self.session.log_path.read_text(errors="replace")
        text += Path(self.session.transcript.name).read_text(errors="replace")
        return gmin_points(text)

    def starts(self):
        """Start at every trim code at the trim temperature, swept in Gray order."""
        self.session.run(f"option temp={TRIM_TEMP}")
        far = self.sweep("search", f"dc vtrim_step 0 {TRIM_CODES - 1} 1", np.arange(TRIM_CODES))
        return far[[gray_to_binary(code) for code in range(TRIM_CODES)]]

    def drift_starts(self, code):
        """{temperature: start} over the drift sweep at a trim code."""
        first, last, step = DRIFT_SWEEP
        temps = np.arange(first, last + step / 2, step)
        self.session.run(f"alter vtrim_step dc = {gray_to_binary(code)}")
        far = self.sweep("drift", f"dc temp {first} {last} {step}", temps)
        return dict(zip(temps.tolist(), far.tolist()))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    deck = write_deck(folder, os.environ["SIGNOFF_HEADER"], active_netlist(folder))
    print(f"corner {os.environ.get('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}, "
          f"header temperature {os.environ.get('SIGNOFF_TEMP')} C; the search runs at {TRIM_TEMP} C", file=sys.stderr)

    try:
        with Session(deck) as session:
            bench = StartBench(session, folder)
            table = bench.starts()
            code, trimmed, tried = search(lambda trial: table[trial], START_TARGET)
            starts = bench.drift_starts(code)
            iterations = total_iterations("\n".join(session.run("rusage totiter")))
    except (SessionError, ValueError) as error:
        raise SystemExit(f"trim bench failed: {error}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice used {cpu.ru_utime + cpu.ru_stime:.1f} s of CPU; the search tried codes {sorted(tried)}", file=sys.stderr)

    rows = [(TRIM_TEMP, trial, level) for trial, level in enumerate(table)]
    rows += [(temp, code, level) for temp, level in starts.items()]
    np.savetxt(folder / "trim_levels.txt", np.array(rows), fmt=["%g", "%d", "%.9f"], header="temp_c trim start_v")

    # the search's own start at 27 C joins the sweep's, so the drift covers 0 C to 85 C with it
    over_range = {**starts, TRIM_TEMP: trimmed}
    figure("start_error_lsb", abs(trimmed - START_TARGET) / LSB)
    figure("drift_lsb", drift(over_range) / LSB)
    figure("trim_code", code)
    figure("start_untrimmed_mv", 1e3 * table[TRIM_NOMINAL])
    figure("start_trimmed_mv", 1e3 * trimmed)
    figure("start_0c_mv", 1e3 * starts[DRIFT_SWEEP[0]])
    figure("start_85c_mv", 1e3 * starts[DRIFT_SWEEP[1]])
    figure("gmin_points", bench.gmin["search"])
    figure("drift_gmin_points", bench.gmin["drift"])
    figure("dc_iterations", iterations)
    figure("cpu_minutes", (cpu.ru_utime + cpu.ru_stime) / 60)


if __name__ == "__main__":
    main()
