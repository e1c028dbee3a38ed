#!/usr/bin/env bash
# The kit and the tools that make needs. Prints one line naming the first thing missing, and exits 1.
set -u

pdk_root=${PDK_ROOT:-}
kit=$pdk_root/ihp-sg13g2
if [ -z "$pdk_root" ]; then
  echo "PDK_ROOT is unset: point it at the folder that holds ihp-sg13g2"
  exit 1
fi
if [ ! -d "$kit" ]; then
  echo "PDK_ROOT=$pdk_root holds no ihp-sg13g2: point it at the folder that holds the IHP SG13G2 kit"
  exit 1
fi
for part in libs.tech/xschem/xschemrc libs.tech/ngspice/osdi libs.tech/magic/ihp-sg13g2.magicrc \
            libs.ref/sg13g2_stdcell/lib; do
  if [ ! -e "$kit/$part" ]; then
    echo "the IHP SG13G2 kit under PDK_ROOT=$pdk_root is incomplete: $kit/$part is missing"
    exit 1
  fi
done

for tool in xschem ngspice verilator yosys openroad sta magic iverilog vvp klayout signoff; do
  if ! command -v "$tool" > /dev/null 2>&1; then
    echo "$tool is not on the PATH"
    exit 1
  fi
done

flow_home=${FLOW_HOME:-/opt/orfs/flow}
if [ ! -f "$flow_home/Makefile" ]; then
  echo "no OpenROAD flow scripts at FLOW_HOME=$flow_home"
  exit 1
fi

python=${PYTHON:-python3}
if ! "$python" -c "import numpy" > /dev/null 2>&1; then
  echo "$python has no NumPy"
  exit 1
fi
exit 0
