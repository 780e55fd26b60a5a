#!/usr/bin/env bash
# Python packages for the benches, the model and the tests.
set -eu
python3 -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest
for tool in ngspice iverilog vvp yosys sta signoff; do
  command -v $tool >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
# d_cosim loads ivlng.vpi from the lib folder beside ngspice's own bin folder
ngspice_lib=$(dirname "$(dirname "$(command -v ngspice)")")/lib/ngspice
test -f "$ngspice_lib/ivlng.vpi" || { echo "setup: ngspice's ivlng.vpi is missing from $ngspice_lib" >&2; exit 1; }
test -d "${PDK_ROOT:?PDK_ROOT is not set}/sky130A" || { echo "setup: no sky130A under $PDK_ROOT" >&2; exit 1; }
