#!/usr/bin/env bash
# The Debian packages of a make target or of CI are installed when missing. Tools that no Debian
# package here provides (ngspice 45, OpenVAF, Yosys, OpenSTA, Magic, netgen, KLayout, signoff) and
# the PDK are only checked.
set -euo pipefail

usage="usage: scripts/install.sh loop|model|logic|logic-power|prescaler-layout|test|ci"
[ $# -eq 1 ] || { echo "$usage" >&2; exit 2; }
target=$1

case "$target" in
    loop) tools="tclsh iverilog vvp gnuplot ngspice signoff" ;;
    model) tools="tclsh iverilog vvp ngspice openvaf signoff" ;;
    logic) tools="tclsh iverilog vvp ngspice openvaf" ;;
    logic-power) tools="tclsh yosys sta" ;;
    prescaler-layout) tools="magic netgen klayout signoff" ;;
    test|ci) tools="tclsh tcltest make iverilog vvp ngspice openvaf yosys sta magic netgen klayout signoff" ;;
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
    esac
}

# a tool that is installed but dies on a signal when tried is reported as a crash, not as missing
crashed=""
present() {
    local status=0
    case "$1" in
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
if [ ! -d "${PDK_ROOT:-}/ihp-sg13g2/libs.tech/ngspice" ]; then
    echo "install: PDK_ROOT ('${PDK_ROOT:-}') does not hold the IHP SG13G2 PDK" >&2
    failed=1
fi
case "$target" in
    prescaler-layout|test|ci)
        for part in libs.tech/magic/ihp-sg13g2.magicrc libs.ref/sg13g2_pr/gds/sg13g2_pr.gds \
            libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef; do
            if [ ! -f "${PDK_ROOT:-}/ihp-sg13g2/$part" ]; then
                echo "install: the PDK has no $part, which the prescaler layout uses" >&2
                failed=1
            fi
        done ;;
esac
exit $failed
