#!/usr/bin/env bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# Only figure lines go to stdout; the rest of each log goes to stderr.
# Functions called under || run without errexit, so each step checks its own status.
run_bench() {
  local top=$1 figure=$2 log="$out/$1.log" lines

  if ! iverilog -g2012 -Irtl -s "$top" -o "$out/$top.vvp" "benches/$top.sv" rtl/jordac_logic.sv \
       > "$out/$top.compile.log" 2>&1; then
    cat "$out/$top.compile.log" >&2
    echo "$top: compile failed" >&2
    return 1
  fi

  if ! vvp -n "$out/$top.vvp" > "$log" 2>&1; then
    cat "$log" >&2
    echo "$top: run failed" >&2
    return 1
  fi

  grep -v "^$figure\b" "$log" >&2 || true
  lines=$(grep -c "^$figure\b" "$log" || true)
  if [[ $lines -ne 1 ]]; then
    echo "$top: $lines lines of $figure, not one" >&2
    return 1
  fi
  if ! [[ $(grep "^$figure\b" "$log") =~ ^$figure\ =\ ([0-9]+)$ ]]; then
    echo "$top: unreadable $figure line" >&2
    return 1
  fi
  echo "$figure = ${BASH_REMATCH[1]}"
}

status=0
run_bench logic_tb failures || status=1
run_bench logic_reset unknown_outputs || status=1

# CPU TIME
# Fields 14 to 17 of /proc/PID/stat: this shell's and its waited-for children's user and system ticks.
read -r -a stat < /proc/$$/stat
echo "run_s = $(awk -v ticks=$((stat[13] + stat[14] + stat[15] + stat[16])) -v rate="$(getconf CLK_TCK)" 'BEGIN { printf "%.2f", ticks / rate }')"
exit $status
