#!/bin/bash
set -u
cd "$(dirname "$0")/.."

config=crossings/crossings.toml
benches=${BENCHES:-"lvlshift downshift clkgen trim_units vtemp_ac pd loopstep"}
corners=${CORNERS:-"cold_high_supply hot_low_supply fast_wcs_passives slow_bcs_passives"}
log=build/signoff/crossings.log

mkdir -p build/signoff
: > "$log"
failed=0
for bench in $benches; do
  for corner in $corners; do
    command="signoff sim $config $bench --corner $corner -j 2 --out build/signoff/crossings_${bench}_${corner}"
    echo "\$ $command" | tee -a "$log"
    output=$($command 2>&1)
    status=$?
    echo "$output" | tee -a "$log"
    # a row that is not met, or a run that gave no value, counts as a failure like a non-zero exit
    if [ $status -ne 0 ] || echo "$output" | grep -E '^row ' | grep -qv ', met on'; then
      echo "crossings: $bench at $corner FAILED" | tee -a "$log"
      failed=1
    fi
  done
done
[ $failed -eq 0 ] && echo "crossings: all runs met their rows" | tee -a "$log"
exit $failed
