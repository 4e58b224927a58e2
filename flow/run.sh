#!/usr/bin/env bash
# kensel_bist through ORFS on sky130hd, then timing at two corners and violation counts.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "${SIGNOFF_DIR:-build/flow}" && cd "${SIGNOFF_DIR:-build/flow}" && pwd)
rules=$PDK_ROOT/sky130A/libs.tech/openlane
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export TMPDIR=/tmp
export WORK_HOME=$out/orfs
export NUM_CORES=${NUM_CORES:-2}
results=$WORK_HOME/results/sky130hd/kensel_bist/base
reports=$WORK_HOME/reports/sky130hd/kensel_bist/base
rm -rf "$WORK_HOME"
mkdir -p "$WORK_HOME"

# port budgets follow the built tree
cat >"$WORK_HOME/post_cts.tcl" <<'EOF'
set ::clock_tree_built 1
read_sdc $::env(CONSTRAINT_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

cat >"$out/timing.tcl" <<'EOF'
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RULES)
write_spef $::env(OUT)/$::env(CORNER).spef
read_spef $::env(OUT)/$::env(CORNER).spef
set ::clock_tree_built 1
read_sdc $::env(CONSTRAINT_FILE)

# a driver with loads and no parasitics; unused outputs aside
with_output_to_variable report { report_parasitic_annotation -report_unannotated }
foreach line [split $report \n] {
  if {![regexp {^ (\S+)$} $line -> name]} continue
  set net [[get_pins $name] net]
  if {$net ne "NULL" && [llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1} {
    error "no parasitics on the net of $name"
  }
}
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
foreach {check side} {setup max hold min} {
  set slack [worst_slack -$side]
  if {$slack > 1e3} { error "no $check paths" }
  puts "${check}_slack = [format %.4f $slack]"
}
EOF

cat >"$out/antennas.tcl" <<'EOF'
read_db $::env(RESULTS)/6_final.odb
check_antennas -verbose
EOF

cd "$WORK_HOME"
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk")
"${orfs[@]}" finish >"$out/flow.log" 2>&1 || { tail -40 "$out/flow.log" >&2; exit 1; }
"${orfs[@]}" drc >"$out/drc.log" 2>&1 || { tail -40 "$out/drc.log" >&2; exit 1; }

figure() {  # figure NAME FILE PATTERN: the last number that PATTERN captures in FILE
  local value
  value=$(sed -nE "s/$3/\\1/p" "$2" 2>/dev/null | tail -1)
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "flow: no $1 in $2" >&2; exit 1; }
  echo "$value"
}

declare -A slack
for corner in slow fast; do
  case $corner in
    slow) lib=ss_100C_1v60 rc=max ;;
    fast) lib=ff_n40C_1v95 rc=min ;;
  esac
  log=$out/timing_$corner.log
  RESULTS=$results OUT=$out CORNER=$corner LIBERTY=$liberty/sky130_fd_sc_hd__$lib.lib \
    RULES=$rules/rules.openrcx.sky130A.$rc.calibre CONSTRAINT_FILE=$root/flow/constraint.sdc \
    openroad -exit -no_splash -threads 1 "$out/timing.tcl" >"$log" 2>&1 \
    || { tail -20 "$log" >&2; exit 1; }
  setup=$(figure "setup slack" "$log" '^setup_slack = (\S+)$')
  hold=$(figure "hold slack" "$log" '^hold_slack = (\S+)$')
  slack[$corner]=$(awk -v a="$setup" -v b="$hold" 'BEGIN { print (a < b ? a : b) }')
done

RESULTS=$results openroad -exit -no_splash -threads 1 "$out/antennas.tcl" >"$out/antennas.log" 2>&1 \
  || { tail -20 "$out/antennas.log" >&2; exit 1; }
antennas=$(figure "antenna count" "$out/antennas.log" '.*Found ([0-9]+) net violations.*')
[[ -f $reports/5_route_drc.rpt ]] || { echo "flow: no routing DRC report" >&2; exit 1; }
routing=$(grep -c '^ *violation type:' "$reports/5_route_drc.rpt" || true)
layout=$(figure "layout DRC count" "$reports/6_drc_count.rpt" '^([0-9]+)$')

echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "violations = $((routing + antennas + layout))"
