#!/bin/sh
set -eu

missing=""
command -v tclsh >/dev/null 2>&1 || missing="$missing tcl"
if command -v tclsh >/dev/null 2>&1; then
    echo 'package require tcltest; exit 0' | tclsh >/dev/null 2>&1 || missing="$missing tcl"
fi
command -v ngspice >/dev/null 2>&1 || missing="$missing ngspice"
command -v make >/dev/null 2>&1 || missing="$missing make"

if [ -n "$missing" ]; then
    echo "setup: installing$missing"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q
    apt-get install -y -q $missing
fi

if ! command -v signoff >/dev/null 2>&1; then
    echo "setup: the signoff command is not installed; it is the project's sign-off tool and is not a package" >&2
    exit 1
fi
for tool in magic netgen; do
    if ! command -v $tool >/dev/null 2>&1; then
        echo "setup: $tool is not installed; the layout and its sign-off need it" >&2
        exit 1
    fi
done
if ! command -v openvaf >/dev/null 2>&1; then
    echo "setup: openvaf is not installed; the Verilog-A model needs it" >&2
    exit 1
fi
for tool in iverilog yosys openroad; do
    if ! command -v $tool >/dev/null 2>&1; then
        echo "setup: $tool is not installed; the control logic and its flow need it" >&2
        exit 1
    fi
done
if [ ! -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ]; then
    echo "setup: the OpenROAD flow scripts are not under ${FLOW_HOME:-/opt/orfs/flow}" >&2
    exit 1
fi
if ! ls "$(dirname "$(command -v ngspice)")/../lib/ngspice/ivlng.so" >/dev/null 2>&1; then
    echo "setup: ngspice has no ivlng.so, which runs the control logic in its benches" >&2
    exit 1
fi
if [ ! -d "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined" ]; then
    echo "setup: the sky130A kit is not under ${PDK_ROOT:-/opt/pdk}" >&2
    exit 1
fi
