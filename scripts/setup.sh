#!/usr/bin/env bash
# ==============================================================================
# setup.sh  Install Debian packages and check the EDA tools
# ==============================================================================
set -u

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PYTHON_EXE=${PYTHON_EXE:-python3}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# Debian packages
packages="make tcl tcllib patch rsync git"
if ! dpkg -s $packages > /dev/null 2>&1; then
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup: missing Debian packages ($packages) and not root to install them"
        exit 1
    fi
    apt-get update -q && apt-get install -y -q --no-install-recommends $packages || exit 1
fi

# Tools of the machine image, which no registry serves
missing=0
for tool in magic netgen klayout ngspice openroad signoff tclsh patch; do
    if ! command -v "$tool" > /dev/null; then
        echo "setup: missing tool $tool"
        missing=1
    fi
done
for path in "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
            "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" \
            "$FLOW_HOME/Makefile" "$FLOW_HOME/platforms/ihp-sg13g2/config.mk"; do
    if [ ! -e "$path" ]; then
        echo "setup: missing kit or flow file $path"
        missing=1
    fi
done
if ! "$PYTHON_EXE" -c "import klayout.db" 2> /dev/null; then
    echo "setup: $PYTHON_EXE has no klayout module"
    missing=1
fi
if ! echo 'package require tcltest; exit 0' | tclsh; then
    echo "setup: tclsh has no tcltest"
    missing=1
fi
[ $missing -eq 0 ] || exit 1
echo "setup: $(magic --version | head -1), $(ngspice --version | grep -m1 -o 'ngspice-[0-9]*'), KLayout $(klayout -v | awk '{print $2}')"
