"""Gain and start trim of the whole ramp circuit: the production searches at 27 C, then the trimmed start from 0 C to 85 C.

Every trial is a DC solution. One .dc sweep takes the gain register over its
32 codes at code 0, raises the code to 255 one code a point, and takes the
register back at code 255, which gives the spans that the gain search reads.
At the gain code found, one .dc sweep of the trim register over its
32 codes at code 0 gives the starts that the start search reads, and a
last sweep of the temperature at the trimmed codes gives the drift. Each
register is swept in Gray order, so that one pin moves a step.
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from loud import CODES, LSB, SPAN_NOMINAL, START_TARGET, gain, gray_to_binary
from loud.decks import CODE_DRIVE, KEEP_NEWTON, active_netlist, gmin_points, total_iterations, whole_circuit
from loud.gain import GAIN_BITS, GAIN_CODES, GAIN_NOMINAL
from loud.session import Session, SessionError
from loud.trim import TRIM_BITS, drift, search
from loud.waves import figure, read_vectors

TRIM_NOMINAL = 16
TRIM_TEMP = 27
TRIM_CODES = 1 << TRIM_BITS
GAIN_SUBSTEPS = 8
# the gain sweep raises the code from 0 to 255 at its top gain step, CODES_A_POINT codes a point over
# CODE_RAMP steps of its phase, as the static sweep does: all 255 units switched on together in 16
# points, or two codes a point, fell into gmin stepping (the note on the gain trim's .dc steps)
CODES_A_POINT = 1
CODE_RAMP = -(-(CODES - 1) // (CODES_A_POINT * GAIN_SUBSTEPS))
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


def gray_bit(step, bit):
    """Bit b of the Gray code of a whole step given as an expression: bit b of the step xor bit b + 1."""
    low, high = (f"(floor(({step}) / {1 << shift}) - 2 * floor(({step}) / {2 << shift}))" for shift in (bit, bit + 1))
    return f"({low} + {high} - 2 * {low} * {high})"


def gain_register(code=GAIN_NOMINAL):
    """The gain register through 1 kohm a pin, its code the Gray code of the voltage of vgtrim_step.

    Between whole steps the one pin that changes is ramped with the fraction of the step.
    Whole steps of the gain pins fell into gmin stepping at 7 of the 32 codes at code 0 and 13
    at code 255 (tt), and quarter steps still at 3 at code 255 (ss_cold), so the gain sweep
    takes GAIN_SUBSTEPS points a code. vgain_phase, at 0 unless swept, walks the register up
    over its 32 codes at code 0, the code up to 255 and the register back down in one .dc sweep
    (gain_phase_step, gain_phase_code).
    """
    step = f"(v(gtrim_step) + {gain_phase_step('v(gain_phase)')})"
    whole = f"floor({step})"
    fraction = f"({step} - {whole})"
    lines = ["* gain register", f"vgtrim_step gtrim_step 0 {gray_to_binary(code)}", "vgain_phase gain_phase 0 0"]
    for bit in range(GAIN_BITS):
        now, following = gray_bit(whole, bit), gray_bit(f"{whole} + 1", bit)
        lines.append(f"bgtrim{bit} gtrim_source{bit} 0 v = {{vdd}} * ({now} + {fraction} * ({following} - {now}))")
        lines.append(f"rgtrim{bit} gtrim_source{bit} gtrim{bit} 1k")
    return lines


def gain_phase_step(phase):
    """The gain register's step at a phase of the gain sweep: up from 0 to 31, held while the units switch, down to 0."""
    top = GAIN_CODES - 1
    return f"(min({phase}, {top}) - max({phase} - {top + CODE_RAMP}, 0))"


def gain_phase_code(phase):
    """The ramp code at a phase of the gain sweep: 0, then up by CODES_A_POINT a point while the register holds its top step."""
    top = GAIN_CODES - 1
    return f"min(max(({phase} - {top}) * {CODES_A_POINT * GAIN_SUBSTEPS}, 0), {CODES - 1})"


def gain_phases():
    """The points of the gain sweep, and the indices of each gain code's point at code 0 and at code 255, in code order."""
    top = GAIN_CODES - 1
    last = 2 * top + CODE_RAMP
    points = np.arange(last * GAIN_SUBSTEPS + 1) / GAIN_SUBSTEPS
    steps = [gray_to_binary(code) for code in range(GAIN_CODES)]
    return points, [GAIN_SUBSTEPS * step for step in steps], [GAIN_SUBSTEPS * (last - step) for step in steps]


def unit_drive():
    """The output register through 200 ohm a unit, from the code drive: code 0, or code 255 with vselect at 1.

    The gain sweep's phase raises the code too (gain_phase_code), so a deck with the unit drive
    holds the gain register as well.
    """
    return ["vselect select 0 0", f"bcode code 0 v = {CODES - 1} * v(select) + {gain_phase_code('v(gain_phase)')}",
            CODE_DRIVE]


def write_deck(folder, header, netlist):
    trim = ["* trim register"] + trim_register()
    return gain_deck(folder / "trim.sp", "LOUD gain and start trim at the far end of the column load", header, netlist, trim)


def gain_deck(deck, title, header, netlist, trim):
    """The whole circuit at code 0 unless vselect is altered, with the ramped gain register and the trim lines given."""
    lines = ["* code 0 unless vselect is altered"] + unit_drive() + [""] + trim
    deck.write_text("\n".join([
        title,
        whole_circuit(header, netlist, pins="\n".join(lines), gain_pins="\n".join(gain_register())),
        KEEP_NEWTON,
        "* 1 Tohm from every node to ground, as in the static sweep",
        ".option klu rshunt=1e12 reltol=1e-4",
        ".end",
        "",
    ]))
    write_spiceinit(deck.parent)
    return deck


def write_spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")


class StartBench:
    """The whole circuit in pipe mode, swept over the gain codes, the trim codes and the temperature."""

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

    def gain_levels(self, temp=None):
        """(starts, tops) at every gain code, from one .dc sweep of the gain phase: the register up in
        Gray order at code 0, the code raised to 255, and the register down at code 255."""
        if temp is not None:
            self.session.run(f"option temp={temp}")
        points, at_start, at_top = gain_phases()
        # the phase adds to vgtrim_step, which the sweep starts from code 0 and leaves at the nominal code
        self.session.run("alter vgtrim_step dc = 0")
        far = self.sweep("gain", f"dc vgain_phase 0 {points[-1]:g} {1 / GAIN_SUBSTEPS}", points)
        self.set_gain(GAIN_NOMINAL)
        return far[at_start], far[at_top]

    def set_gain(self, code):
        self.session.run(f"alter vgtrim_step dc = {gray_to_binary(code)}")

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


def start_run(write, temperature):
    """The run's folder and the deck that write(folder, header, netlist) gives; its corner, seed and temperature to stderr."""
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    deck = write(folder, os.environ["SIGNOFF_HEADER"], active_netlist(folder))
    print(f"corner {os.environ.get('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}, "
          f"{temperature.format(os.environ.get('SIGNOFF_TEMP'))}", file=sys.stderr)
    return folder, deck


def main():
    folder, deck = start_run(write_deck, f"header temperature {{}} C; the search runs at {TRIM_TEMP} C")

    try:
        with Session(deck) as session:
            bench = StartBench(session, folder)
            gain_starts, gain_tops = bench.gain_levels(TRIM_TEMP)
            spans = gain.spans(gain_starts, gain_tops)
            gain_code, span_trimmed, gain_tried = gain.search(lambda trial: spans[trial])
            bench.set_gain(gain_code)

            table = bench.starts()
            code, trimmed, tried = search(lambda trial: table[trial], START_TARGET)
            starts = bench.drift_starts(code)
            iterations = total_iterations("\n".join(session.run("rusage totiter")))
    except (SessionError, ValueError) as error:
        raise SystemExit(f"trim bench failed: {error}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice used {cpu.ru_utime + cpu.ru_stime:.1f} s of CPU; the gain search tried codes {sorted(gain_tried)}, "
          f"the start search {sorted(tried)}", file=sys.stderr)

    # stage 1 the gain search's trials at codes 0 and 255, 2 the start sweep, 3 the drift
    rows = [(1, TRIM_TEMP, trial, TRIM_NOMINAL, ramp_code, level)
            for trial in sorted(gain_tried) for ramp_code, level in ((0, gain_starts[trial]), (CODES - 1, gain_tops[trial]))]
    rows += [(2, TRIM_TEMP, gain_code, trial, 0, level) for trial, level in enumerate(table)]
    rows += [(3, temp, gain_code, code, 0, level) for temp, level in starts.items()]
    np.savetxt(folder / "trim_levels.txt", np.array(rows), fmt=["%d", "%g", "%d", "%d", "%d", "%.9f"],
               header="stage temp_c gtrim trim code far_v")

    # the search's own start at 27 C joins the sweep's, so the drift covers 0 C to 85 C with it
    over_range = {**starts, TRIM_TEMP: trimmed}
    figure("start_error_lsb", abs(trimmed - START_TARGET) / LSB)
    figure("drift_lsb", drift(over_range) / LSB)
    figure("trim_code", code)
    figure("start_untrimmed_mv", 1e3 * table[TRIM_NOMINAL])
    figure("start_trimmed_mv", 1e3 * trimmed)
    figure("start_0c_mv", 1e3 * starts[DRIFT_SWEEP[0]])
    figure("start_85c_mv", 1e3 * starts[DRIFT_SWEEP[1]])
    figure("span_error_lsb", abs(span_trimmed - SPAN_NOMINAL) / LSB)
    figure("gain_code", gain_code)
    figure("span_untrimmed_mv", 1e3 * spans[GAIN_NOMINAL])
    figure("span_trimmed_mv", 1e3 * span_trimmed)
    figure("gain_gmin_points", bench.gmin["gain"])
    figure("gmin_points", bench.gmin["search"])
    figure("drift_gmin_points", bench.gmin["drift"])
    figure("dc_iterations", iterations)
    figure("cpu_minutes", (cpu.ru_utime + cpu.ru_stime) / 60)


if __name__ == "__main__":
    main()
