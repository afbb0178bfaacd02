#!/usr/bin/env bash
# Installs what Onrung uses that is not Python (the Python packages go into the venv
# from requirements.txt via `make setup`).  The EDA tools of the machine kind (ngspice,
# magic, klayout, and $PYTHON_EXE with the klayout module) are expected on PATH; where
# one is missing, Debian's package is installed when apt-get can run.
set -uo pipefail
missing=()
for tool in make git python3.11 ngspice magic klayout; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if ((${#missing[@]})); then
    declare -A pkg=([make]=make [git]=git [python3.11]=python3 [ngspice]=ngspice [magic]=magic [klayout]=klayout)
    want=(); for t in "${missing[@]}"; do want+=("${pkg[$t]}"); done
    echo "install: missing ${missing[*]}; installing Debian packages ${want[*]}"
    if command -v apt-get >/dev/null 2>&1 && [ "$(id -u)" = 0 ]; then
        apt-get update -qq && apt-get install -y -qq "${want[@]}" || { echo "install: apt-get failed"; exit 1; }
    else
        echo "install: cannot install ${want[*]} (no apt-get or not root)"; exit 1
    fi
fi
echo "install: tools present: make git python3.11 ngspice magic klayout"
