"""Compiling and running Icarus Verilog benches, and reading the counts that they print."""

import re
import subprocess
from pathlib import Path

FINISHED = re.compile(r"^\S+:\d+: \$finish called at \d+", re.MULTILINE)
COUNT = re.compile(r"^\s*\w+\s*=")


class SimulationError(Exception):
    pass


def compile_bench(sources, image, top, defines=()):
    """Compile `sources` with `top` as the only root into the vvp image `image`."""
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not Path(image).is_file():
        raise SimulationError(f"iverilog exited with {result.returncode}:\n{result.stdout}{result.stderr}")


def simulate(image, folder):
    """Run a vvp image in `folder`, keep its output beside the image, and return it."""
    image = Path(image)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    image.with_suffix(".log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"vvp exited with {result.returncode}:\n{output[-2000:]}")
    return result.stdout


def read_count(output, name):
    """The count that a bench which ran to $finish printed once as `name = N`."""
    if not FINISHED.search(output):
        raise SimulationError("the simulation did not reach $finish")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$")
    values = [match.group(1).strip() for match in map(pattern.match, output.splitlines()) if match]
    if not values:
        raise SimulationError(f"no line '{name} = N' in the output")
    if len(values) > 1:
        raise SimulationError(f"{len(values)} lines of {name}")
    if not re.fullmatch(r"\d+", values[0]):
        raise SimulationError(f"{name} = {values[0]!r} is not a count")
    return int(values[0])


def remarks(output):
    """The lines of a bench's output other than its counts, which signoff would read as figures."""
    return "".join(line for line in output.splitlines(keepends=True) if not COUNT.match(line))
