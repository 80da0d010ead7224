#!/bin/sh
# The short benches (model: every block's characterisation and training on the link model;
# frontend: the tie switch; ladder: the reference ladder) at the crossings of the specification's
# ranges that the locked corners leave out. Run outside CI; see the design notes (Crossed corners)
# for the recorded results. JOBS (default 4) runs at once, each on one core.
set -eu

out=build/crossed
mkdir -p "$out"
config="$out/crossed.toml"

# The lane's configuration with the crossings added as corners of their own:
# name, process, supply, temperature, passives (res, cap and hbt; typ leaves them out), bond C_C.
# First every crossing of supply and temperature with tt, ss and ff transistors that the locked
# corners leave out, passives and C_C paired with the transistors as in the locked corners; then
# passives against that pairing, and the skewed transistors.
crossings="
tt_cold_low tt 1.14 -40 typ 100e-15
tt_cold_high tt 1.26 -40 typ 100e-15
tt_hot_low tt 1.14 125 typ 100e-15
tt_hot_high tt 1.26 125 typ 100e-15
ss_cold_high ss 1.26 -40 wcs 90e-15
ss_hot_high ss 1.26 125 wcs 90e-15
ff_cold_low ff 1.14 -40 bcs 110e-15
ff_hot_low ff 1.14 125 bcs 110e-15
ff_hot_high ff 1.26 125 bcs 110e-15
ss_cold_bcs ss 1.14 -40 bcs 90e-15
ss_hot_bcs ss 1.14 125 bcs 90e-15
ff_cold_wcs ff 1.26 -40 wcs 110e-15
sf_cold sf 1.2 -40 typ 100e-15
sf_hot sf 1.2 125 typ 100e-15
fs_cold fs 1.2 -40 typ 100e-15
fs_hot fs 1.2 125 typ 100e-15
"
echo 'include = "signoff/lane.toml"' > "$config"
echo "$crossings" | while read -r name process vdd temp passives cc; do
    [ -n "$name" ] || continue
    printf '\n[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\n' "$name" "$process" "$vdd" "$temp"
    if [ "$passives" != typ ]; then
        printf 'res = "%s"\ncap = "%s"\nhbt = "%s"\n' "$passives" "$passives" "$passives"
    fi
    printf 'params = {bond_cc = %s}\n' "$cc"
done >> "$config"
corners=$(echo "$crossings" | awk 'NF { print $1 }')
jobs=${JOBS:-4}

benches="model frontend ladder"

# one folder a corner and bench, at most $jobs at once, the next starting as one ends, the long
# model benches first
for bench in $benches; do
    for corner in $corners; do
        echo "$corner $bench"
    done
done | xargs -P "$jobs" -L 1 sh -c \
    'signoff sim "$0" "$3" --corner "$2" --out "$1/$2/$3" > "$1/$2.$3.log" 2>&1 || true' \
    "$config" "$out"

# rows and the bench's state for each corner
status=0
: > "$out/summary.txt"
for corner in $corners; do
    echo "== $corner" >> "$out/summary.txt"
    for bench in $benches; do
        log="$out/$corner.$bench.log"
        if ! grep -E "^row " "$log" | sort -u >> "$out/summary.txt"; then
            echo "no row was judged: see $log" >> "$out/summary.txt"
            status=1
        fi
        grep -h "lane bench failed" "$out/$corner/$bench"/spec/"$bench"/*/command.log \
            >> "$out/summary.txt" 2>/dev/null || true
    done
done
cat "$out/summary.txt"
exit $status
