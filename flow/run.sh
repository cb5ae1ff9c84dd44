#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

work=$out/orfs
sta=$out/sta
logs=$work/logs/sky130hd/jordac_logic/base
results=$work/results/sky130hd/jordac_logic/base
reports=$work/reports/sky130hd/jordac_logic/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

flow() {
  make --no-print-directory -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 "$@"
}

# FRESH WORK AREA
rm -rf "$work" "$sta"
mkdir -p "$work" "$sta"

# STOCK FLOW
# make lvs is left out, as it fails in the installed flow.
if ! flow all > "$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log" >&2
  fail "the stock flow failed, see $out/flow.log"
fi

for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
  [[ -f $file ]] || fail "missing $file"
done

# SIGN-OFF TIMING
# One corner a session, with the SDC read afresh on the propagated tree.
cat > "$sta/corner.tcl" <<'EOF'
proc finish {message} {
  puts stderr "flow: $message"
  exit 1
}

proc worst {side {from ""} {to ""}} {
  set between {}
  if {$from ne ""} { lappend between -from [get_clocks $from] }
  if {$to ne ""} { lappend between -to [get_clocks $to] }
  set paths [find_timing_paths -path_delay $side -group_path_count 1 -sort_by_slack {*}$between]
  set name "$side path[expr {$from eq "" ? "" : " from $from"}][expr {$to eq "" ? "" : " to $to"}]"
  if {![llength $paths]} { finish "no $name" }
  set slack [get_property [lindex $paths 0] slack]
  if {![string is double -strict $slack] || abs($slack) > 1e6} { finish "slack $slack on the $name" }
  return $slack
}

proc read_text {name} {
  set channel [open $name]
  set text [read $channel]
  close $channel
  return $text
}

set prefix $::env(STA_PREFIX)

read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(JORDAC_SDC)
set_propagated_clock [all_clocks]

# Every driver must be annotated, except the tree's dummy loads, whose outputs have no net.
report_parasitic_annotation -report_unannotated > $prefix.annotation
set annotation [read_text $prefix.annotation]
if {![regexp {Found \d+ unannotated} $annotation] || ![regexp {Found (\d+) partially} $annotation -> partial]} {
  finish "unreadable $prefix.annotation"
}
if {$partial} { finish "$partial drivers partly annotated" }
foreach line [split $annotation "\n"] {
  if {![regexp {^ (\S+)$} $line -> pin]} continue
  set iterm [[ord::get_db_block] findITerm $pin]
  if {$iterm eq "NULL" || [$iterm getNet] ne "NULL"} { finish "no parasitics on the net of $pin" }
}

check_setup -verbose > $prefix.check_setup
if {[string trim [read_text $prefix.check_setup]] ne ""} { finish "check_setup found problems, see $prefix.check_setup" }

# Each clock must launch and capture timed paths, and the decoder must be timed from ph1 to ph2.
foreach side {max min} {
  foreach clock {ph1 ph2} {
    worst $side $clock
    worst $side "" $clock
  }
}
worst max ph1 ph2

set report [open $prefix.txt w]
puts $report "setup [worst max]"
puts $report "hold [worst min]"

if {$::env(CORNER) eq "slow"} {
  puts $report "antenna [check_antennas -report_file $prefix.antenna]"

  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[$net getITermCount] + [$net getBTermCount] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
  }
  if {!$unrouted != [design_is_routed]} { finish "$unrouted unrouted nets counted, and design_is_routed disagrees" }
  puts $report "unrouted $unrouted"
}
close $report

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -from [get_clocks ph1] -to [get_clocks ph2] -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
EOF

# The corners' Liberty is the flow's own.
declare -A lib
for corner in slow fast; do
  key=${corner^^}_LIB_FILES
  lib[$corner]=$(flow -s "print-$key" | sed -n "s/^$key: //p")
  [[ -f ${lib[$corner]} ]] || fail "no single Liberty file in $key: '${lib[$corner]}'"
done

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
setup=
hold=
for corner in slow fast; do
  if ! CORNER=$corner CORNER_LIB=${lib[$corner]} STA_PREFIX=$sta/$corner JORDAC_SDC=$root/flow/jordac_logic.sdc \
      FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef \
      openroad -no_init -no_splash -threads 1 -exit "$sta/corner.tcl" > "$sta/$corner.log" 2>&1; then
    tail -n 20 "$sta/$corner.log" >&2
    fail "timing at $corner failed, see $sta/$corner.log"
  fi
  for key in setup hold; do
    value=$(awk -v key=$key '$1 == key { print $2 }' "$sta/$corner.txt")
    [[ $value =~ $number ]] || fail "no $key slack at $corner"
    current=${!key}
    if [[ -z $current ]] || awk -v a="$value" -v b="$current" 'BEGIN { exit !(a < b) }'; then
      printf -v "$key" '%s' "$value"
    fi
  done
done

# VIOLATIONS
# The router's report lists each violation left, and its log ends on their number.
drc=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
drc_logged=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ $drc_logged =~ ^[0-9]+$ && $drc == "$drc_logged" ]] ||
  fail "the route report lists '$drc' violations and its log '$drc_logged'"
antenna=$(awk '$1 == "antenna" { print $2 }' "$sta/slow.txt")
unrouted=$(awk '$1 == "unrouted" { print $2 }' "$sta/slow.txt")
[[ $antenna =~ ^[0-9]+$ ]] || fail "unreadable antenna count '$antenna'"
[[ $unrouted =~ ^[0-9]+$ ]] || fail "unreadable unrouted count '$unrouted'"

printf 'setup_slack_ns = %.3f\n' "$setup"
printf 'hold_slack_ns = %.3f\n' "$hold"
echo "violations = $((drc + antenna + unrouted))"

# CPU TIME
# Fields 14 to 17 of /proc/PID/stat: this shell's and its waited-for children's user and system ticks.
read -r -a stat < /proc/$$/stat
echo "run_s = $(awk -v ticks=$((stat[13] + stat[14] + stat[15] + stat[16])) -v rate="$(getconf CLK_TCK)" 'BEGIN { printf "%.2f", ticks / rate }')"
