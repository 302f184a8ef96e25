#!/usr/bin/env bash
# Set-up, step 1 of 2: install what Avrin's scripts use and check the tools that this kind of machine
# brings (xschem, ngspice with the BSIM-CMG OSDI model, signoff, the ASAP7 kit under PDK_ROOT).
# Step 2 is `make netlists`. Runs as root (apt-get) or with the packages already there.
set -euo pipefail
need_apt=()
command -v tclsh >/dev/null || need_apt+=(tcl)
command -v make >/dev/null || need_apt+=(make)
command -v patch >/dev/null || need_apt+=(patch)
command -v rsync >/dev/null || need_apt+=(rsync)
command -v python3 >/dev/null || need_apt+=(python3)
# the logic's bench and reset test run in Icarus (this kind of machine brings a newer one in /usr/local)
command -v iverilog >/dev/null || need_apt+=(iverilog)
if [ ${#need_apt[@]} -gt 0 ]; then
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${need_apt[@]}"
fi
# Python: the scripts and the model read their settings with tomllib (Python 3.11 or later) and
# compute with numpy (model/small_signal.py, loop_design.py, noise_budget.py: the model bench's
# figures); matplotlib draws the plots, the model bench's phase-noise plot at tt among them
# (model/noise_budget.py --plot), so the sign-off needs it too; Pillow with it (below). Every other
# import is the standard library's. The python3 on PATH is the one that the benches, tests and make targets call: its version
# is checked, and a module it lacks is installed for it (apt where it is the system's Python, which
# pip may not change; pip otherwise), then imported again: a module still missing stops the set-up.
python_version=$(python3 -c 'import sys; print("%d.%d" % sys.version_info[:2])') \
  || { echo "setup: python3 does not run"; exit 1; }
major=${python_version%%.*}; minor=${python_version#*.}
if ! [[ "$major" =~ ^[0-9]+$ && "$minor" =~ ^[0-9]+$ ]] || (( major < 3 || (major == 3 && minor < 11) )); then
  echo "setup: python3 on PATH ($(command -v python3)) is Python '$python_version'; the scripts need 3.11 or later (tomllib)"
  exit 1
fi
python_module() {  # python_module MODULE APT_PACKAGE [PIP_PACKAGE, default MODULE]
  local pip_name="${3:-$1}"
  python3 -c "import $1" 2>/dev/null && return 0
  if python3 -c 'import os, sys, sysconfig; sys.exit(not os.path.exists(os.path.join(sysconfig.get_path("stdlib"), "EXTERNALLY-MANAGED")))'; then
    echo "setup: python3 ($python_version, the system's) lacks $1: apt-get install $2"
    apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q "$2" || true
  else
    echo "setup: python3 ($(command -v python3), $python_version) lacks $1: pip install $pip_name"
    python3 -m pip install -q "$pip_name" || true
  fi
  python3 -c "import $1" || { echo "setup: python3 ($(command -v python3), $python_version) still can't import $1; install it for that Python"; exit 1; }
}
python_module numpy python3-numpy
python_module matplotlib python3-matplotlib
# Pillow (PIL): matplotlib's own need, and imported by the scripts that read or rewrite a PNG
python_module PIL python3-pil pillow
for tool in xschem ngspice signoff tclsh python3 make patch iverilog vvp yosys openroad openvaf; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is missing"; exit 1; }
done
pdk="${PDK_ROOT:-/opt/pdk}"
for file in asap7/models/osdi/bsimcmg.osdi asap7/models/ngspice/7nm_TT.pm asap7/netlist/asap7sc7p5t_28_R.sp; do
  test -f "$pdk/$file" || { echo "setup: $pdk/$file is missing (PDK_ROOT must hold the ASAP7 kit)"; exit 1; }
done
# the logic's layout: the kit's stock OpenROAD-flow-scripts (flow/run_flow.tcl runs its Makefile)
test -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" || { echo "setup: the OpenROAD flow is missing (FLOW_HOME=${FLOW_HOME:-unset})"; exit 1; }
mkdir -p "${HOME:?}/.xschem"
echo "setup: done"
