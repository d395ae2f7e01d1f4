#!/usr/bin/env bash
# suiva-sar set-up
set -euo pipefail

# check the simulators and the sign-off command
for tool in ngspice iverilog vvp signoff yosys openroad; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "setup: PDK_ROOT has no ihp-sg13g2" >&2; exit 1; }
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "setup: FLOW_HOME holds no OpenROAD flow" >&2; exit 1; }

# install build tools and Python packages
if ! command -v make >/dev/null; then
  echo "setup: installing make"
  apt-get update -qq
  apt-get install -y -qq make
fi
echo "setup: installing Python packages"
python3 -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib
