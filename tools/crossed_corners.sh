#!/bin/sh
# Model bench (every block's characterisation and training on the link model) at the crossings of
# the specification's ranges that the locked corners leave out. Run outside CI; see the design
# notes (Crossed corners) for the recorded results.
set -eu

out=build/crossed
mkdir -p "$out"
config="$out/crossed.toml"

# The lane's configuration with the crossings added as corners of their own
cat > "$config" <<'TOML'
include = "signoff/lane.toml"

[[corner]]
name = "ss_cold_bcs"
process = "ss"
vdd = 1.14
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {bond_cc = 90e-15}

[[corner]]
name = "ss_hot_bcs"
process = "ss"
vdd = 1.14
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {bond_cc = 90e-15}

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.14
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {bond_cc = 110e-15}

[[corner]]
name = "ff_cold_wcs"
process = "ff"
vdd = 1.26
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {bond_cc = 110e-15}

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.2
temp = -40
params = {bond_cc = 100e-15}

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.2
temp = 125
params = {bond_cc = 100e-15}

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.2
temp = -40
params = {bond_cc = 100e-15}

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.2
temp = 125
params = {bond_cc = 100e-15}
TOML

corners="ss_cold_bcs ss_hot_bcs ff_hot_low ff_cold_wcs sf_cold sf_hot fs_cold fs_hot"
jobs=${JOBS:-4}

# one folder a corner, at most $jobs at once
running=0
for corner in $corners; do
    signoff sim "$config" model --corner "$corner" --out "$out/$corner" > "$out/$corner.log" 2>&1 &
    running=$((running + 1))
    if [ "$running" -ge "$jobs" ]; then
        wait
        running=0
    fi
done
wait

# rows and the bench's state for each corner
status=0
: > "$out/summary.txt"
for corner in $corners; do
    echo "== $corner" >> "$out/summary.txt"
    if ! grep -E "^row " "$out/$corner.log" | sort -u >> "$out/summary.txt"; then
        echo "no row was judged: see $out/$corner.log" >> "$out/summary.txt"
        status=1
    fi
    grep -h "lane bench failed" "$out/$corner"/spec/model/*/command.log >> "$out/summary.txt" 2>/dev/null || true
done
cat "$out/summary.txt"
exit $status
