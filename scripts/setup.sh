#!/usr/bin/env bash
# Tool set-up for iwavehold
set -euo pipefail

# Install the Debian packages that are missing
packages=()
command -v tclsh >/dev/null || packages+=(tcl)
echo 'package require tcltest; exit' | tclsh >/dev/null 2>&1 || packages+=(tcl)
command -v patch >/dev/null || packages+=(patch)
command -v python3 >/dev/null || packages+=(python3)
if [ ${#packages[@]} -gt 0 ]; then
    echo "setup: installing ${packages[*]}"
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup: run as root, or install ${packages[*]} yourself"
        exit 1
    fi
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${packages[@]}"
fi

# Check the tools that no Debian package provides here
missing=0
for tool in ngspice xschem magic netgen klayout iverilog vvp yosys openroad signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: missing tool $tool"
        missing=1
    fi
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup: no sky130A under ${PDK_ROOT:-/opt/pdk}"; missing=1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "setup: no OpenROAD-flow-scripts flow folder at ${FLOW_HOME:-/opt/orfs/flow}"; missing=1; }
[ $missing -eq 0 ] || exit 1

# Give xschem the folder it needs under HOME
mkdir -p "$HOME/.xschem"
echo "setup: tools present"
