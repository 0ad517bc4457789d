#!/usr/bin/env bash
# Both wire settings of the analog core and one run of the controller side by side, each with its own
# log; fails when any run fails.
set -u
config=${1:-signoff/pll.toml}
control=${2:-signoff/pll_ctrl.toml}
wires=${WIRES:-1 2}
mkdir -p build

# The analog runs share every core. The controller's run, one layout build on one core, ends
# within the first quarter of theirs, and a core left to it would stand idle for the rest.
count=$(echo $wires | wc -w)
jobs=${JOBS:-$(( $(nproc) / count ))}
[ "$jobs" -ge 1 ] || jobs=1

names=()
start() {
  local name=$1; shift
  names+=("$name")
  rm -f "build/$name.status"
  ( signoff run "$@" 2>&1; echo $? > "build/$name.status" ) | tee "build/$name.log" | sed -u "s/^/$name: /" &
}

for wire in $wires; do
  start "pll-w$wire" "$config" -D wire="$wire" -j "$jobs"
done
start pll_ctrl "$control" -j 1
wait

status=0
for name in "${names[@]}"; do
  code=$(cat "build/$name.status" 2>/dev/null || echo "no exit status")
  echo "$name: $(tail -n 1 "build/$name.log" 2>/dev/null) (exit $code)"
  [ "$code" = 0 ] || status=1
done

runs=()
for name in "${names[@]}"; do runs+=("build/signoff/$name"); done
python3 scripts/cpu.py "${runs[@]}" || status=1
exit $status
