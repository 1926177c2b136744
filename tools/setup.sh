#!/usr/bin/env bash
# Packages the project uses beyond the machine's EDA tools (ngspice, xschem, OpenVAF, Icarus, Verilator, Yosys, signoff)
set -euo pipefail
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make patch git coreutils g++ >/dev/null
python3 -m pip install -q --disable-pip-version-check pytest numpy scipy control matplotlib
mkdir -p "${HOME:?}/.xschem"
for tool in ngspice xschem openvaf iverilog vvp verilator yosys signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
