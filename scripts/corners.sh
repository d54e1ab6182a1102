#!/usr/bin/env bash
# sar8 crossed corners

# Usage
# Runs each block's shortest bench once at the five crossed corners that the locked corners
# leave out, three runs at a time with one core each (CORNERS_PARALLEL sets the count), and
# prints one line of figures per run.
#
#   scripts/corners.sh [OUT [RUN ...]]   run every run, or the named ones, into OUT (build/corners)
#   scripts/corners.sh --report OUT      print the lines of the runs already in OUT
#
# Nothing here judges a figure. Read each against its row in the sign-off configurations.
set -uo pipefail

PARALLEL=${CORNERS_PARALLEL:-3}
report_only=0
if [ "${1:-}" = "--report" ]; then
  report_only=1
  shift
fi
out="${1:-build/corners}"
shift || true

# Crossed corners
# Cases 1 to 3 move the temperature or supply of a locked corner. Cases 4 and 5 turn the
# resistors and capacitors against the transistors, which needs the crossed configurations.
slow_hot="--corner slow --at temp=125"
fast_cold="--corner fast --at temp=-40"
fast_low="--corner fast --at vdd=1.62"
sar8=signoff/sar8.toml
crossed=benches/crossed/sar8_crossed.toml
flag=signoff/sar_flaglatch.toml
flag_crossed=benches/crossed/sar_flaglatch_crossed.toml
comp=signoff/sar_comparator.toml
comp_crossed=benches/crossed/sar_comparator_crossed.toml
timer=signoff/sar_timer.toml
timer_crossed=benches/crossed/sar_timer_crossed.toml
clock=signoff/sar_clkgen.toml
clock_crossed=benches/crossed/sar_clkgen_crossed.toml

# Runs, cheap benches first
# Each line holds the run's name, its configuration, its bench and the rest of its options.
# The start-up bench is the loop's and not a block's; it runs since convert does not start
# the loop from a supply ramp.
# The bootstrap deck is in no configuration of the sign-off, so it runs at the locked corners too.
# Offset and CDAC draw the 30 samples of their rows, the ones drawn at tt in the sign-off.
RUNS=(
  "tt_bootstrap $crossed bootstrap --corner tt"
  "slow_bootstrap $crossed bootstrap --corner slow"
  "fast_bootstrap $crossed bootstrap --corner fast"
  "c1_bootstrap $crossed bootstrap $slow_hot"
  "c2_bootstrap $crossed bootstrap $fast_cold"
  "c3_bootstrap $crossed bootstrap $fast_low"
  "c4_bootstrap $crossed bootstrap --corner fast_rc_high"
  "c5_bootstrap $crossed bootstrap --corner slow_rc_low"
  "c1_flaglatch $flag flaglatch $slow_hot"
  "c2_flaglatch $flag flaglatch $fast_cold"
  "c3_flaglatch $flag flaglatch $fast_low"
  "c4_flaglatch $flag_crossed flaglatch --corner fast_rc_high"
  "c5_flaglatch $flag_crossed flaglatch --corner slow_rc_low"
  "c1_comparator_cell $comp comparator_cell $slow_hot"
  "c2_comparator_cell $comp comparator_cell $fast_cold"
  "c3_comparator_cell $comp comparator_cell $fast_low"
  "c4_comparator_cell $comp_crossed comparator_cell --corner fast_rc_high"
  "c5_comparator_cell $comp_crossed comparator_cell --corner slow_rc_low"
  "c1_timer_cell $timer timer_cell $slow_hot"
  "c2_timer_cell $timer timer_cell $fast_cold"
  "c3_timer_cell $timer timer_cell $fast_low"
  "c4_timer_cell $timer_crossed timer_cell --corner fast_rc_high"
  "c5_timer_cell $timer_crossed timer_cell --corner slow_rc_low"
  "c1_clkgen_cell $clock clkgen_cell $slow_hot"
  "c2_clkgen_cell $clock clkgen_cell $fast_cold"
  "c3_clkgen_cell $clock clkgen_cell $fast_low"
  "c4_clkgen_cell $clock_crossed clkgen_cell --corner fast_rc_high"
  "c5_clkgen_cell $clock_crossed clkgen_cell --corner slow_rc_low"
  "c1_cdac $sar8 cdac $slow_hot --samples 30"
  "c2_cdac $sar8 cdac $fast_cold --samples 30"
  "c3_cdac $sar8 cdac $fast_low --samples 30"
  "c4_cdac $crossed cdac --corner fast_rc_high --samples 30"
  "c5_cdac $crossed cdac --corner slow_rc_low --samples 30"
  "c1_offset $sar8 offset $slow_hot --samples 30"
  "c2_offset $sar8 offset $fast_cold --samples 30"
  "c3_offset $sar8 offset $fast_low --samples 30"
  "c4_offset $crossed offset --corner fast_rc_high --samples 30"
  "c5_offset $crossed offset --corner slow_rc_low --samples 30"
  "c1_timer_margin $sar8 timer_margin $slow_hot"
  "c2_timer_margin $sar8 timer_margin $fast_cold"
  "c3_timer_margin $sar8 timer_margin $fast_low"
  "c4_timer_margin $crossed timer_margin --corner fast_rc_high"
  "c5_timer_margin $crossed timer_margin --corner slow_rc_low"
  "c1_closewin $sar8 closewin $slow_hot"
  "c2_closewin $sar8 closewin $fast_cold"
  "c3_closewin $sar8 closewin $fast_low"
  "c4_closewin $crossed closewin --corner fast_rc_high"
  "c5_closewin $crossed closewin --corner slow_rc_low"
  "c1_convert $sar8 convert $slow_hot"
  "c2_convert $sar8 convert $fast_cold"
  "c3_convert $sar8 convert $fast_low"
  "c4_convert $crossed convert --corner fast_rc_high"
  "c5_convert $crossed convert --corner slow_rc_low"
  "c1_startup $sar8 startup $slow_hot"
  "c2_startup $sar8 startup $fast_cold"
  "c3_startup $sar8 startup $fast_low"
  "c4_startup $crossed startup --corner fast_rc_high"
  "c5_startup $crossed startup --corner slow_rc_low"
)

# Figures printed for each bench
declare -A FIGURES=(
  [timer_margin]="margin_tau metastable_00_lsb metastable_lsb"
  [closewin]="errors"
  [flaglatch]="shortest_pulse_ps"
  [comparator_cell]="decision_1lsb_ps decision_1mv_ps"
  [timer_cell]="delay_tsel10_ps precharge_error_pct"
  [clkgen_cell]="last_cycle_margin_ps ckc_after_done_mv"
  [bootstrap]="ron_high_ohm settle_error_rise_v settle_error_fall_v droop_up_v droop_down_v gate_source_max_v boost_across_max_v"
  [offset]="offset_mv"
  [cdac]="dnl_max_lsb"
  [convert]="max_error_lsb flagged_conversions tsel00_max_diff_lsb tsel00_flagged_conversions"
  [startup]="wrong_codes"
)

# Pick the runs
selected=()
for run in "${RUNS[@]}"; do
  name=${run%% *}
  if [ $# -eq 0 ]; then
    selected+=("$run")
  else
    for wanted in "$@"; do
      [ "$wanted" = "$name" ] && selected+=("$run")
    done
  fi
done
if [ ${#selected[@]} -eq 0 ]; then
  echo "corners: no run is named $*"
  exit 1
fi
mkdir -p "$out"

# Start one run
# The time file beside the run folder survives signoff emptying the folder.
start_run() {
  local name=$1 config=$2 bench=$3
  shift 3
  echo "corners: starting $name: signoff sim $config $bench $* -j 1 --out $out/$name"
  (
    /usr/bin/time -f "%U %S %e" -o "$out/$name.time" \
      signoff sim "$config" "$bench" "$@" -j 1 --out "$out/$name" > "$out/$name.log" 2>&1
    status=$?
    echo "rc $status" >> "$out/$name.time"
    echo "corners: finished $name (exit $status)"
  ) &
}

# Print the figures of one run
# A run of mismatch samples gives one value per sample, in the order of the samples.
print_run() {
  local name=$1 config=$2 bench=$3
  local log="$out/$name.log" timefile="$out/$name.time"
  local line="$name:"
  local failed=0
  if [ ! -s "$log" ] || [ ! -s "$timefile" ]; then
    echo "$name: NOT RUN (no log in $out)"
    return 1
  fi
  local rc cpu
  rc=$(awk '$1 == "rc" { print $2 }' "$timefile")
  cpu=$(awk 'NF == 3 && $1 ~ /^[0-9.]+$/ { printf "%.1f", ($1 + $2) / 60 }' "$timefile")
  local samples
  samples=$(find "$out/$name/spec/$bench" -maxdepth 1 -type d -name "*_sample_*" 2>/dev/null | sort -V)
  for figure in ${FIGURES[$bench]}; do
    local values=""
    if [ -n "$samples" ]; then
      # Read each sample's own value from its logs
      for folder in $samples; do
        local value
        value=$(cat "$folder"/*.log 2>/dev/null | grep "^$figure = " | tail -n 1 | awk '{ print $3 }')
        values="$values ${value:-missing}"
      done
      values=${values# }
      case " $values " in *" missing "*) failed=1 ;; esac
    else
      # Read the run's own logs, since the summary line of a long print is cut short
      values=$(cat "$out/$name/spec/$bench"/*/*.log 2>/dev/null | grep "^$figure = " | tail -n 1 | awk '{ print $3 }')
      [ -n "$values" ] || values=$(grep "^$bench " "$log" | grep -o "[ ,:]$figure=[^,]*" | sed "s/^.$figure=//" | paste -sd' ')
    fi
    if [ -z "$values" ]; then
      values="missing"
      failed=1
    fi
    line="$line $figure=$values"
    # Add the sigma of offset samples as an indication
    if [ "$figure" = offset_mv ] && [ "$failed" = 0 ]; then
      line="$line $(python3 -c 'import statistics, sys; v = [float(x) for x in sys.argv[1:]]; print(f"sigma_mv={statistics.stdev(v):.3g} of {len(v)} samples" if len(v) > 1 else "sigma_mv=missing")' $values)"
    fi
    # Add the worst CDAC sample
    if [ "$figure" = dnl_max_lsb ] && [ "$failed" = 0 ]; then
      line="$line $(python3 -c 'import sys; v = [float(x) for x in sys.argv[1:]]; print(f"worst_lsb={max(v):.3g} of {len(v)} samples")' $values)"
    fi
  done
  # Tell a missed row from a run that failed
  # signoff sim exits 1 when a row of the configuration misses, and the crossed ones have none.
  if [ "${rc:-missing}" != 0 ]; then
    if [ "$rc" = 1 ] && grep -q "^row .*, missed" "$log"; then
      line="$line (a row of $config missed)"
    else
      line="$line FAILED (exit ${rc:-missing}, see $log)"
      failed=1
    fi
  fi
  echo "$line cpu_min=${cpu:-missing}"
  return $failed
}

# Note the netlists and layout before the runs
stamp() {
  md5sum build/sar_*.spice build/layout/sar_*.mag 2>/dev/null
}
before=$(stamp)

# Run them, a fixed count at a time
if [ $report_only -eq 0 ]; then
  echo "corners: ${#selected[@]} runs, $PARALLEL at a time, into $out"
  running=0
  for run in "${selected[@]}"; do
    if [ $running -ge $PARALLEL ]; then
      wait -n
      running=$((running - 1))
    fi
    # Split the line into its words on purpose
    # shellcheck disable=SC2086
    start_run $run
    running=$((running + 1))
  done
  wait
  if [ "$(stamp)" != "$before" ]; then
    echo "corners: WARNING a netlist or the layout changed while the runs went on"
  fi
fi

# Report one line per run
status=0
echo "corners: figures from $out (cpu_min is user plus system time of the run)"
for run in "${selected[@]}"; do
  # shellcheck disable=SC2086
  print_run $run || status=1
done
exit $status
