#!/usr/bin/env bash
# ============================================================================
# crossed.sh : block decks at the crossings of the ranges
# ============================================================================
# usage: bench/crossed.sh [JOBS]
# Runs each block's own deck at ss_cold, ff_hot, tt_rchigh and tt_rclow
# (see bench/sim), JOBS at a time, and prints the figures that the block
# budgets name, one line a deck and corner, into build/crossed/summary.txt.
set -euo pipefail
top=$(cd "$(dirname "$0")/.." && pwd)
jobs=${1:-4}
out=$top/build/crossed
mkdir -p "$out"

decks="dq_rx_trip dq_rx_delay dq_deskew dq_sampler dq_deser dqs_rx dqs_delay"
corners="ss_cold ff_hot tt_rchigh tt_rclow"

# Deck variants with their cheaper settings, one folder a run
for deck in $decks; do
  src=$top/bench/$deck.sp
  case $deck in
    dq_rx_trip) sed 's/^\.param code_r=20 code_f=20 sweep=0/.param code_r=20 code_f=20 sweep=1/' "$src" ;;
    dq_sampler) sed 's/^\.param full=1/.param full=0/' "$src" ;;
    dq_deskew)  sed 's/^\.param energy=1/.param energy=0/' "$src" ;;
    *)          cat "$src" ;;
  esac > "$out/$deck.sp"
done

for deck in $decks; do
  for corner in $corners; do
    echo "$deck $corner"
  done
done | xargs -P "$jobs" -n 2 sh -c \
  'start=$(date +%s); "$0/bench/sim" "$1/$2.sp" "$3" "$1/$2_$3" > "$1/$2_$3.log" 2>&1 || echo "run failed" >> "$1/$2_$3.log"' \
  "$top" "$out"

# Figures
keys='^(trip_r_mv_63|trip_f_mv_63|step_max_mv|delay_rise_ps|delay_fall_ps|range_ps|step_ps|monotonic|window_ps|setup_ps|hold_ps|word_errors|setup_chain_ps|hold_chain_ps|setup_word_ps|hold_word_ps|q_setup_fall_ps|q_hold_fall_ps|span_ps|fine_step_max_ps|fine_range_coarse_steps|dcd_ps|lost_pulses|span_ps_half|fine_step_max_ps_half|dcd_ps_half|lost_pulses_half|delay_ps|dcd_ps_200mv|delay_ps_200mv|run failed)'
{
  for deck in $decks; do
    for corner in $corners; do
      figures=$(grep -E "$keys" "$out/${deck}_$corner.log" | sed -E 's/[[:space:]]*=[[:space:]]*/=/' | tr '\n' ' ')
      echo "$deck $corner $figures"
    done
  done
} | tee "$out/summary.txt"
