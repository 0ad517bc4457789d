#!/usr/bin/env bash
# Both wire settings side by side, each with its own log; fails when either run fails.
set -u
config=${1:-signoff/pll.toml}
wires=${WIRES:-1 2}
# the runs share the cores, so that neither oversubscribes them
count=$(echo $wires | wc -w)
jobs=${JOBS:-$(( $(nproc) / count ))}
[ "$jobs" -ge 1 ] || jobs=1
mkdir -p build

for wire in $wires; do
  rm -f "build/pll-w$wire.status"
  ( signoff run "$config" -D wire="$wire" -j "$jobs" 2>&1; echo $? > "build/pll-w$wire.status" ) \
    | tee "build/pll-w$wire.log" | sed -u "s/^/pll-w$wire: /" &
done
wait

status=0
for wire in $wires; do
  code=$(cat "build/pll-w$wire.status" 2>/dev/null || echo "no exit status")
  echo "pll-w$wire: $(tail -n 1 "build/pll-w$wire.log" 2>/dev/null) (exit $code)"
  [ "$code" = 0 ] || status=1
done

runs=()
for wire in $wires; do runs+=("build/signoff/pll-w$wire"); done
python3 scripts/cpu.py "${runs[@]}" || status=1
exit $status
