"""Self-checking testbench of the logic in Icarus, against its own reference model."""

import os
import resource
import sys
from pathlib import Path

from loud.icarus import SimulationError, compile_bench, read_count, remarks, simulate
from loud.waves import figure

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "loud_logic.sv", ROOT / "benches" / "logic" / "loud_logic_tb.sv"]
TOP = "loud_logic_tb"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    image = folder / f"{TOP}.vvp"
    try:
        compile_bench(SOURCES, image, TOP)
        output = simulate(image, folder)
        checks = read_count(output, "checks")
        failures = read_count(output, "failures")
    except SimulationError as error:
        raise SystemExit(f"logic bench failed: {error}")
    if checks == 0:
        raise SystemExit("logic bench failed: it made no check")

    print(remarks(output), end="", file=sys.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"iverilog and vvp used {cpu.ru_utime + cpu.ru_stime:.1f} s of CPU", file=sys.stderr)
    figure("failures", failures)
    figure("checks", checks, digits=12)


if __name__ == "__main__":
    main()
