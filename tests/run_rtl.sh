#!/usr/bin/env bash
# Controller RTL tests
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
build="${RTL_BUILD_DIR:-$(mktemp -d)}"
mkdir -p "$build"
status=0

# Run one testbench and read its summary
run() {
    local name="$1"
    shift
    echo "run_rtl: compiling $name into $build"
    iverilog -g2012 -Wall -Wno-timescale -I "$root/tests" -o "$build/$name.vvp" -s "$name" "$@"
    echo "run_rtl: simulating $name"
    vvp -n "$build/$name.vvp" | tee "$build/$name.log"
    local summary
    summary="$(grep -E "^$name: [0-9]+ passed, [0-9]+ failed" "$build/$name.log" || true)"
    if [[ -z "$summary" ]]; then
        echo "run_rtl: $name gave no summary"
        status=1
    elif [[ "$(sed -E 's/.* ([0-9]+) failed/\1/' <<< "$summary")" != "0" ]]; then
        echo "run_rtl: $name failed"
        status=1
    fi
}

run test_controller "$root/tests/test_controller.sv" "$root"/rtl/*.sv
run test_cosim "$root/tests/test_cosim.sv" "$root/benches/grevo_cosim.sv" "$root"/rtl/*.sv
run test_search "$root/tests/test_search.sv" "$root"/rtl/*.sv
run test_lock "$root/tests/test_lock.sv" "$root"/rtl/*.sv
run test_monitor "$root/tests/test_monitor.sv" "$root"/rtl/*.sv
run test_logic "$root/tests/test_logic.sv" "$root"/rtl/*.sv

if [[ $status -ne 0 ]]; then
    echo "run_rtl: FAIL"
    exit 1
fi
echo "run_rtl: all checks passed"
