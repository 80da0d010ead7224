#!/bin/sh
# Logic bench of the slice: every case in tests/cases and the Icarus reset test's figure
set -eu

mkdir -p build/logic
if ! make -s reset-test > build/logic/reset_test.txt 2>&1; then
    cat build/logic/reset_test.txt
    echo "run_bench.sh: the Icarus reset test did not run" >&2
    exit 1
fi
exec build/logic/logic_bench --reset-log build/logic/reset_test.txt tests/cases/*.case
