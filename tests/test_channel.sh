#!/usr/bin/env bash
# ============================================================================
# test_channel.sh : trace loss and crosstalk within their limits
# ============================================================================
set -euo pipefail

top=$(cd "$(dirname "$0")/.." && pwd)
run=$top/build/test_channel
mkdir -p "$run"
cd "$top"

passed=0
failed=0

# run one deck, keep its printed figures
simulate() {
  local deck=$1
  if ! bench/sim "bench/$deck.sp" tt "$run/$deck" > "$run/$deck.out"; then
    echo "FAIL $deck: simulation failed, see $run/$deck/run.log"
    failed=$((failed + 1))
    : > "$run/$deck.out"
  fi
}

# check one figure against its limits
check() {
  local deck=$1 name=$2 low=$3 high=$4 value
  value=$(sed -nE "s/^$name *= *([^ ]+).*/\1/p" "$run/$deck.out" | tail -n 1)
  if [[ -z $value ]]; then
    echo "FAIL $name: missing from $deck"
    failed=$((failed + 1))
  elif ! [[ $value =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; then
    echo "FAIL $name = $value: not a number"
    failed=$((failed + 1))
  elif awk -v x="$value" -v a="$low" -v b="$high" 'BEGIN { exit !(x >= a && x <= b) }'; then
    echo "PASS $name = $value (limits $low to $high)"
    passed=$((passed + 1))
  else
    echo "FAIL $name = $value: outside $low to $high"
    failed=$((failed + 1))
  fi
}

simulate channel_loss
simulate channel_xtalk

check channel_loss  loss_db_800mhz 2.8 3.2
check channel_xtalk xtalk_pct      5   10

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
