#!/bin/sh
# Install what the project uses
set -e

# Debian packages: Tcl with tcltest, make, flock for the ngspice slots
missing=""
command -v tclsh >/dev/null 2>&1 || missing="$missing tcl"
command -v make >/dev/null 2>&1 || missing="$missing make"
command -v flock >/dev/null 2>&1 || missing="$missing util-linux"
echo 'package require tcltest' | tclsh >/dev/null 2>&1 || missing="$missing tcl"
if [ -n "$missing" ]; then
    echo "install: apt-get install$missing"
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q $missing
fi

# Python packages of the loop model, pinned
pins="numpy==2.4.6 scipy==1.17.1"
if ! python3 -c 'import numpy, scipy; assert (numpy.__version__, scipy.__version__) == ("2.4.6", "1.17.1")' >/dev/null 2>&1; then
    echo "install: python3 -m pip install $pins"
    if ! output=$(python3 -m pip install -q $pins 2>&1); then
        case $output in
            *externally-managed*) python3 -m pip install -q --break-system-packages $pins ;;
            *) echo "$output" >&2; exit 1 ;;
        esac
    fi
fi

# Tools of the machine that no package provides here
for tool in ngspice signoff iverilog vvp verilator magic; do
    if ! command -v $tool >/dev/null 2>&1; then
        echo "install: $tool is not on PATH; the project needs it" >&2
        exit 1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "install: PDK_ROOT must name the folder that holds sky130A" >&2
    exit 1
fi
echo "install: done"
