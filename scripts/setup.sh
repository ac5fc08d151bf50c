#!/bin/sh
# install what the project uses that a fresh machine may lack
set -eu
cd "$(dirname "$0")/.."

missing=""
for package in make rsync; do
    command -v "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    apt-get update -q
    apt-get install -y -q --no-install-recommends $missing
fi

python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

for tool in ngspice iverilog vvp yosys sta openroad magic netgen klayout signoff; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT does not hold sky130A" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "setup: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }
