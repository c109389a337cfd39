#!/usr/bin/env bash
# Installs what the build, the benches and the tests use. Safe to run again.
set -euo pipefail
cd "$(dirname "$0")/.."

if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ] || [ ! -w "$HOME" ]; then
  export HOME="$PWD/build/home"
fi
mkdir -p "$HOME/.xschem" build

# debian packages
packages=()
command -v make >/dev/null || packages+=(make)
command -v ngspice >/dev/null || packages+=(ngspice)
command -v xschem >/dev/null || packages+=(xschem)
command -v rsync >/dev/null || packages+=(rsync)
command -v iverilog >/dev/null || packages+=(iverilog)
if [ ${#packages[@]} -gt 0 ]; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -q
  apt-get install -y -q "${packages[@]}"
fi

# python packages
if ! python3 -c 'import numpy, matplotlib, pytest, cocotb' 2>/dev/null; then
  python3 -m pip install --no-cache-dir -q -r requirements.txt
fi

# tools that no registry here serves
missing=()
for tool in ngspice xschem openvaf iverilog vvp signoff yosys openroad klayout; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: not on PATH and not installable here: ${missing[*]}" >&2
  exit 1
fi
# the model bench runs fll_ctrl in Icarus through ngspice's d_cosim
[ -f "$(dirname "$(command -v ngspice)")/../lib/ngspice/ivlng.so" ] || {
  echo "setup: ngspice has no ivlng.so beside it for d_cosim with Icarus" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/asap7" ] || { echo "setup: PDK_ROOT has no asap7" >&2; exit 1; }
# the flow bench runs the OpenROAD flow's own Makefile and asap7 platform
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME/platforms/asap7" ] || { echo "setup: FLOW_HOME has no asap7 platform" >&2; exit 1; }
echo "setup: ngspice, xschem, openvaf, icarus, yosys, openroad, klayout, signoff and the python packages are in place"
