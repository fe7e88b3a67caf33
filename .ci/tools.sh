# Sourced by .ci/run: every external tool the project calls is present, or its Debian package is
# installed (apt-get update first), or CI stops with one line naming what is missing and how to
# get it. tests/test_ci.py runs `need` on a made-up tool.
apt_updated=
missing() { echo "[ci] missing: $1"; exit 1; }
need() {   # need COMMAND DEBIAN-PACKAGE|- HOW-TO-GET-IT
    command -v "$1" >/dev/null 2>&1 && return 0
    if [ "$2" != "-" ] && command -v apt-get >/dev/null 2>&1; then
        [ -n "$apt_updated" ] || { apt-get update -qq && apt_updated=1; }
        DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "$2" >/dev/null && command -v "$1" >/dev/null 2>&1 && return 0
    fi
    missing "$1 ($3)"
}
need_python_venv() {
    python3 -c 'import venv, ensurepip' 2>/dev/null && return 0
    if command -v apt-get >/dev/null 2>&1; then
        [ -n "$apt_updated" ] || { apt-get update -qq && apt_updated=1; }
        DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-venv >/dev/null
    fi
    python3 -c 'import venv, ensurepip' 2>/dev/null || missing "python3 venv/ensurepip (Debian package python3-venv)"
}
check_tools() {
    need git git "Debian package git"
    need make make "Debian package make"
    need taskset util-linux "Debian package util-linux"
    need python3 python3 "Python 3.11 or newer with venv"
    need_python_venv
    need ngspice ngspice "Debian package ngspice; the kit's models need ngspice 42 or newer with OSDI"
    need iverilog iverilog "Debian package iverilog"
    need yosys yosys "Debian package yosys"
    need netgen netgen-lvs "Debian package netgen-lvs"
    need klayout klayout "Debian package klayout"
    need magic - "no Debian package: build Magic 8.3 from source (opencircuitdesign.com)"
    need openroad - "no Debian package: install OpenROAD (The-OpenROAD-Project), which brings sta"
    need sta - "no Debian package: OpenSTA comes with OpenROAD"
    [ -d "$PDK_ROOT/ihp-sg13g2" ] || missing "the ihp-sg13g2 kit in PDK_ROOT=$PDK_ROOT"
    "$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null \
        || missing "PYTHON_EXE=$PYTHON_EXE with the klayout module (the kit's run_drc.py/run_lvs.py run on it)"
    # pyenv's root from where its command lies (HOME may be empty, PYENV_ROOT unset)
    local root="${PYENV_ROOT:-$(command -v pyenv >/dev/null && dirname "$(dirname "$(readlink -f "$(command -v pyenv)")")")}"
    ls -d "$root"/versions/3.12.*/bin/python >/dev/null 2>&1 \
        || missing "Python 3.12 under ${root:-a pyenv root}/versions (klayout-pex needs it: pyenv install 3.12)"
}
