#!/usr/bin/env bash
# The Debian packages of a make target or of CI are installed when missing. Tools that no Debian
# package here provides (ngspice 45, OpenVAF, Yosys, OpenROAD, OpenSTA, Magic, netgen, signoff),
# KLayout (Debian's is older than the 0.30.3 that the kit's DRC deck needs), the stock OpenROAD
# flow and the PDK are only checked.
set -euo pipefail

usage="usage: scripts/install.sh loop|model|sweep-frac|budget|logic|logic-power|flow|prescaler-layout|datasheet|test|ci"
[ $# -eq 1 ] || { echo "$usage" >&2; exit 2; }
target=$1

case "$target" in
    loop) tools="tclsh iverilog vvp gnuplot ngspice signoff" ;;
    model|sweep-frac) tools="tclsh iverilog vvp ngspice openvaf signoff" ;;
    budget) tools="tclsh python3 numpy gnuplot ngspice signoff" ;;
    logic) tools="tclsh iverilog vvp ngspice openvaf" ;;
    logic-power) tools="tclsh yosys sta" ;;
    flow) tools="tclsh make yosys openroad sta klayout" ;;
    prescaler-layout) tools="magic netgen klayout signoff" ;;
    datasheet) tools="tclsh tcltest make python3 numpy iverilog vvp ngspice openvaf yosys openroad sta magic netgen klayout signoff gnuplot" ;;
    test|ci) tools="tclsh tcltest make python3 numpy iverilog vvp ngspice openvaf yosys openroad sta magic netgen klayout signoff" ;;
    *) echo "$usage" >&2; exit 2 ;;
esac

# the package of each tool that Debian provides; gnuplot-nox has the png terminal
package_of() {
    case "$1" in
        tclsh) echo "tcl tcllib" ;;
        tcltest) echo tcl ;;
        make) echo make ;;
        iverilog|vvp) echo iverilog ;;
        gnuplot) echo gnuplot-nox ;;
        python3) echo python3 ;;
        numpy) echo python3-numpy ;;
    esac
}

# a tool that is installed but dies on a signal when tried is reported as a crash, not as missing
crashed=""
present() {
    local status=0
    case "$1" in
        numpy) command -v python3 >/dev/null 2>&1 && { python3 -c 'import numpy' >/dev/null 2>&1 || status=$?; } || return 1 ;;
        tcltest) command -v tclsh >/dev/null 2>&1 && { echo 'package require tcltest' | tclsh >/dev/null 2>&1 || status=$?; } || return 1 ;;
        gnuplot) command -v gnuplot >/dev/null 2>&1 && { gnuplot -e 'set terminal png' >/dev/null 2>&1 || status=$?; } || return 1 ;;
        *) command -v "$1" >/dev/null 2>&1 || return 1 ;;
    esac
    if [ "$status" -gt 128 ]; then
        crashed=$((status - 128))
    fi
    [ "$status" -eq 0 ]
}

# packages
packages=()
for tool in $tools; do
    if ! present "$tool"; then
        for package in $(package_of "$tool"); do
            [[ " ${packages[*]} " == *" $package "* ]] || packages+=("$package")
        done
    fi
done

if [ ${#packages[@]} -gt 0 ]; then
    command -v apt-get >/dev/null 2>&1 || {
        echo "install: ${packages[*]} missing, and this machine has no apt-get to install them" >&2
        exit 1
    }
    if [ "$(id -u)" -eq 0 ]; then
        as_root=()
    elif command -v sudo >/dev/null 2>&1 && sudo -n true 2>/dev/null; then
        as_root=(sudo -n)
    else
        echo "install: ${packages[*]} missing; as root, run" >&2
        echo "    apt-get update && apt-get install -y ${packages[*]}" >&2
        exit 1
    fi
    echo "install: apt-get install ${packages[*]}"
    "${as_root[@]}" apt-get update -qq
    "${as_root[@]}" env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends "${packages[@]}"
fi

# every tool, installed or not
failed=0
for tool in $tools; do
    crashed=""
    if ! present "$tool"; then
        if [ -n "$crashed" ]; then
            echo "install: $tool is installed but crashed on signal $crashed when tried (HOME is '${HOME:-}')" >&2
        elif [ -n "$(package_of "$tool")" ]; then
            echo "install: $tool is still missing after apt-get install $(package_of "$tool")" >&2
        else
            echo "install: $tool is not installed and no Debian package here provides it" >&2
        fi
        failed=1
    fi
done
case "$target" in
    flow|datasheet|test|ci)
        if [ ! -f "${FLOW_HOME:-}/Makefile" ] || [ ! -d "${FLOW_HOME:-}/platforms/ihp-sg13g2" ]; then
            echo "install: FLOW_HOME ('${FLOW_HOME:-}') does not hold the stock OpenROAD flow with its ihp-sg13g2 platform" >&2
            failed=1
        fi
        if [ ! -f "${PDK_ROOT:-}/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" ]; then
            echo "install: PDK_ROOT ('${PDK_ROOT:-}') has no KLayout DRC deck for ihp-sg13g2" >&2
            failed=1
        fi
        if ! "${PYTHON_EXE:-python3}" -c 'import klayout.db' >/dev/null 2>&1; then
            echo "install: PYTHON_EXE ('${PYTHON_EXE:-}') has no klayout module for the DRC deck" >&2
            failed=1
        fi
        ;;
esac
if [ ! -d "${PDK_ROOT:-}/ihp-sg13g2/libs.tech/ngspice" ]; then
    echo "install: PDK_ROOT ('${PDK_ROOT:-}') does not hold the IHP SG13G2 PDK" >&2
    failed=1
fi
case "$target" in
    prescaler-layout|datasheet|test|ci)
        for part in libs.tech/magic/ihp-sg13g2.magicrc libs.ref/sg13g2_pr/gds/sg13g2_pr.gds \
            libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef; do
            if [ ! -f "${PDK_ROOT:-}/ihp-sg13g2/$part" ]; then
                echo "install: the PDK has no $part, which the prescaler layout uses" >&2
                failed=1
            fi
        done ;;
esac
exit $failed
