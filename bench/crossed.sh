#!/usr/bin/env bash
# ============================================================================
# crossed.sh : block decks and the lane at the crossings
# ============================================================================
# usage: bench/crossed.sh [JOBS_PER_CORNER] [CORNER ...]
set -euo pipefail
top=$(cd "$(dirname "$0")/.." && pwd)
cd "$top"
jobs=${1:-2}
shift || true
corners=${*:-ss_cold ff_hot tt_rchigh tt_rclow}
blocks="rx_step rx_trip rx_delay deskew sampler deser dqs_rx dqs_delay"
status=0

# The lane runs at the two crossings of devices and temperature only
benches_at() {
  case $1 in ss_cold|ff_hot) echo "$blocks lane" ;; *) echo "$blocks" ;; esac
}

# Run folder of one bench at one corner
folder_of() {
  if [ "$1" = lane ]; then echo "build/signoff/crossed-lane-$2"; else echo "build/signoff/crossed-$2"; fi
}

# Block decks and lanes side by side, one folder a run
pids=""
for corner in $corners; do
  signoff sim bench/crossed.toml $blocks --corner "$corner" -j "$jobs" \
    --out "$(folder_of blocks "$corner")" > "$(folder_of blocks "$corner").log" 2>&1 &
  pids="$pids $!"
  case " $(benches_at "$corner") " in *" lane "*) ;; *) continue ;; esac
  signoff sim bench/crossed.toml lane --corner "$corner" \
    --out "$(folder_of lane "$corner")" > "$(folder_of lane "$corner").log" 2>&1 &
  pids="$pids $!"
done
for pid in $pids; do wait "$pid" || status=1; done

# Figures that the block budgets and the lane rows name
keys='trip_r_mv_0|trip_f_mv_0|trip_r_mv_63|trip_f_mv_63|step_max_mv|delay_rise_ps|delay_fall_ps|delay_ps|first_peak_mv|range_ps|step_ps|monotonic|window_ps|word_errors|setup_chain_ps|hold_chain_ps|setup_word_ps|hold_word_ps|dcd_ps|delay_ps_200mv|dcd_ps_200mv|runts|span_ps|coarse_step_max_ps|fine_step_max_ps|fine_range_coarse_steps|lost_pulses|span_ps_half|coarse_step_max_ps_half|fine_step_max_ps_half|fine_range_coarse_steps_half|dcd_ps_half|lost_pulses_half|errors|bits|eye_width_ui|eye_error_pct|energy_pj_per_bit|sample_offset_ps|sample_offset_clk_ps|sample_offset_clkb_ps|margin_ui|training_us|cpu_s'
{
  for corner in $corners; do
    for bench in $(benches_at "$corner"); do
      folder=$(folder_of "$bench" "$corner")
      log=$folder/spec/$bench/$corner/command.log
      if [ ! -f "$log" ] || grep -q "^$bench $corner: the command of bench" "$folder.log"; then
        echo "$bench $corner FAILED, see $folder.log"
        continue
      fi
      echo "$bench $corner $(grep -E "^($keys) = " "$log" | sed -E 's/ = /=/' | tr '\n' ' ')"
    done
  done
} | tee build/signoff/crossed-summary.txt
if grep -q ' FAILED, ' build/signoff/crossed-summary.txt; then status=1; fi
exit $status
