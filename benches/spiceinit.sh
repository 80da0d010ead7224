#!/bin/sh
# Writes the ngspice start-up file into the folder given (default: the current one).
dir=${1:-.}
: "${PDK_ROOT:?PDK_ROOT is not set}"
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
for f in psp103.osdi r3_cmc.osdi; do
  [ -f "$osdi/$f" ] || { echo "missing $osdi/$f" >&2; exit 2; }
done
cat > "$dir/.spiceinit" <<EOT
set num_threads=1
set ngbehavior=hsa
osdi '$osdi/psp103.osdi'
osdi '$osdi/r3_cmc.osdi'
EOT
