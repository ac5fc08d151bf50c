"""Gain trim of the whole ramp circuit: the span at every gain code, its range and its steps.

Every level is a DC solution. One .dc sweep takes the gain register over
its 32 codes in Gray order at code 0, raises the code to 255 one code a
point and takes the register back at code 255, at the corner's own
temperature.
"""

import resource
import sys

import numpy as np

from loud import gain
from loud.bench_trim import StartBench, gain_deck, start_run
from loud.decks import TRIM_NOMINAL, total_iterations
from loud.gain import GAIN_CODES
from loud.session import Session, SessionError
from loud.waves import figure


def write_deck(folder, header, netlist):
    return gain_deck(folder / "gain.sp", "LOUD gain trim at the far end of the column load", header, netlist,
                     TRIM_NOMINAL.splitlines())


def main():
    folder, deck = start_run(write_deck, "temperature {} C")

    try:
        with Session(deck) as session:
            bench = StartBench(session, folder)
            starts, tops = bench.gain_levels()
            iterations = total_iterations("\n".join(session.run("rusage totiter")))
        spans = gain.spans(starts, tops)
        up, down = gain.ranges(spans)
        steps = gain.steps(spans)
        worst = gain.worst_step(steps)
    except (SessionError, ValueError) as error:
        raise SystemExit(f"gain bench failed: {error}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice used {cpu.ru_utime + cpu.ru_stime:.1f} s of CPU; points in gmin stepping {bench.gmin['gain']}",
          file=sys.stderr)

    np.savetxt(folder / "gain_levels.txt", np.column_stack([np.arange(GAIN_CODES), starts, tops, spans]),
               fmt=["%d", "%.9f", "%.9f", "%.9f"], header="gtrim start_v top_v span_v")

    figure("range_up_pct", up)
    figure("range_down_pct", down)
    figure("range_pct", min(up, down))
    figure("step_max_pct", steps.max())
    figure("step_min_pct", steps.min())
    figure("step_worst_pct", worst)
    figure("gmin_points", sum(bench.gmin.values()))
    figure("dc_iterations", iterations)
    figure("cpu_minutes", (cpu.ru_utime + cpu.ru_stime) / 60)


if __name__ == "__main__":
    main()
