#!/bin/sh
# Logic bench of the slice: every case in tests/cases and the Icarus reset test's figure
set -eu

mkdir -p build/logic
if ! make -s reset-test > build/logic/reset_test.txt 2>&1; then
    cat build/logic/reset_test.txt
    echo "run_bench.sh: the Icarus reset test did not run" >&2
    exit 1
fi
status=0
build/logic/logic_bench --reset-log build/logic/reset_test.txt tests/cases/*.case || status=$?
echo "bench CPU (user and system seconds of this script, then of its children):" >&2
times >&2
exit $status
