#!/usr/bin/env bash
# Loiva logic through the stock OpenROAD flow
# Runs $FLOW_HOME/Makefile (ORFS, platform ihp-sg13g2) on flow/config.mk from synthesis to the routed,
# filled and reported design (make finish), with everything under build/flow (WORK_HOME): nothing is
# written into $FLOW_HOME. The flow's make lvs fails as installed, so it is not run; the flow bench
# (benches/flow.py) reads the routed result.
# Usage: flow/run_flow.sh [OUT]    (default build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
test -f "$FLOW_HOME/Makefile" || { echo "no stock flow in $FLOW_HOME" >&2; exit 1; }

rm -rf "$out"
mkdir -p "$out"

# tracks on the cells' grid (0.48 um in x, 0.42 um in y); the platform's own miss it
{
  for layer in Metal1 Metal2 Metal3 Metal4 Metal5; do
    echo "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
  done
  echo "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"
  echo "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
} > "$out/make_tracks.tcl"

# global routing: layer adjustment 0.3 (the platform's is 0.05), and 0.8 on Metal2, which the cells'
# pin landings crowd: the detailed router's first pass then leaves half the violations
cat > "$out/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.8
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# yosys-abc hangs where TMPDIR is long and TERM unset
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
cores=$(nproc)
if [ "$cores" -gt 2 ]; then cores=2; fi

cd "$out"
flow_make=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" FLOW_HOME="$FLOW_HOME")

# the sources this run read, with the commit they stand on and any change beside it
files=$("${flow_make[@]}" print-VERILOG_FILES | sed -n 's/^VERILOG_FILES: //p')
{
  echo "commit $(git -C "$root" rev-parse HEAD 2>/dev/null || echo none)"
  (cd "$root" && sha256sum $files flow/config.mk flow/constraint.sdc | sed "s#$root/##")
  git -C "$root" status --short -- rtl flow 2>/dev/null | sed 's/^/changed /'
} > "$out/sources.txt"

start=$(date +%s)
status=0
# the stock flow, synthesis to the final report
"${flow_make[@]}" NUM_CORES="$cores" finish > "$out/flow.log" 2>&1 || status=$?

# Power at typical: the flow reports its two corners (slow, fast) alone, so the routed design is read once
# more at the typical Liberty with the flow's SDC and SPEF, at OpenSTA's default activity as in its report.
results=$out/results/ihp-sg13g2/loiva/base
reports=$out/reports/ihp-sg13g2/loiva/base
if [ "$status" -eq 0 ]; then
  cat > "$out/power_typ.tcl" <<TCL
read_liberty $FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_power
TCL
  openroad -no_init -no_splash -exit "$out/power_typ.tcl" > "$reports/6_power_typ.rpt" 2>&1 || status=$?
fi
end=$(date +%s)

# CPU of the flow's processes (user and system of this shell's children)
times > "$out/times.txt"
cpu=$(sed -n 2p "$out/times.txt" | sed 's/m/ /g; s/s//g' | awk '{printf "%.1f", $1*60 + $2 + $3*60 + $4}')
{
  echo "flow_cpu_s = $cpu"
  echo "flow_wall_s = $((end - start))"
  echo "flow_cores = $cores"
  echo "flow_status = $status"
} > "$out/flow_time.txt"
cat "$out/flow_time.txt"
if [ "$status" -ne 0 ]; then
  tail -n 40 "$out/flow.log" >&2
  echo "stock flow failed (exit $status); log in $out/flow.log" >&2
  exit "$status"
fi
# make flow's target: written last, only when every step passed
touch "$out/flow.done"
