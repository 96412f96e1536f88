#!/bin/sh
# Install what the project uses
set -e

# Debian packages: Tcl with tcltest, make
missing=""
command -v tclsh >/dev/null 2>&1 || missing="$missing tcl"
command -v make >/dev/null 2>&1 || missing="$missing make"
echo 'package require tcltest' | tclsh >/dev/null 2>&1 || missing="$missing tcl"
if [ -n "$missing" ]; then
    echo "install: apt-get install$missing"
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q $missing
fi

# Tools of the machine that no package provides here
for tool in ngspice signoff; do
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
