#!/bin/sh
# Runs one block testbench at one corner in its own folder: tools/run_block.sh DECK CORNER [FOLDER]
set -e
deck=$1; corner=$2
[ -f "$deck" ] || { echo "no deck: $deck" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
dir=${3:-$root/build/blocks/$name/$corner}
mkdir -p "$dir"
"$root/benches/dev_header.sh" "$corner" > "$dir/header.spice"
"$root/benches/spiceinit.sh" "$dir"
ln -sfn "$root/circuits" "$dir/circuits"
cp "$deck" "$dir/deck.sp"
cd "$dir"
if ! ngspice -b deck.sp > run.log 2>&1; then
  echo "ngspice failed: $dir/run.log" >&2; tail -20 run.log >&2; exit 1
fi
if grep -qiE "^error|fatal|singular|timestep too small|could not find" run.log; then
  echo "ngspice reported an error: $dir/run.log" >&2; grep -iE "^error|fatal|singular|timestep too small|could not find" run.log | head >&2; exit 1
fi
grep -E "^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+" run.log || true
