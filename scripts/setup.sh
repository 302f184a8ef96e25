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
# The plots (docs/plots/*.png) are drawn with matplotlib; the tests and sign-off do not need it.
python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib \
  || echo "setup: matplotlib could not be installed; only the plots need it"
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
