#!/usr/bin/env bash
# Debian packages and the Python environment that the benches and tests use
set -euo pipefail
cd "$(dirname "$0")/.."

missing=()
for package in make python3 python3-venv; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq --no-install-recommends "${missing[@]}" >/dev/null
fi

# ngspice 45 with the Icarus d_cosim shim, Icarus, Verilator, Yosys and signoff come with the machine
for tool in ngspice iverilog vvp verilator yosys signoff; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f /usr/local/lib/ngspice/ivlng.vpi ] || { echo "missing ngspice's Icarus shim ivlng.vpi" >&2; exit 1; }

if [ ! -f .venv/.done ] || [ requirements.txt -nt .venv/.done ]; then
    /usr/bin/python3 -m venv .venv
    .venv/bin/pip install --quiet -r requirements.txt
    touch .venv/.done
fi
