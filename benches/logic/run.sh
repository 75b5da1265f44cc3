#!/usr/bin/env bash
# Logic bench

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
run_dir=${SIGNOFF_DIR:-$root/build/bench/logic}
mkdir -p "$run_dir"
cd "$run_dir"

failures=0
broken=0

log() { echo "logic: $*" >&2; }

# Count a check that could not run
miss() {
    echo "FAIL $1: $2"
    failures=$((failures + 1))
    broken=1
}

# Add the failures of a test's closing "N passed, M failed" line
tally() {
    local name=$1 log_file=$2 summary
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log_file" | tail -n 1 || true)
    if [[ $summary =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
        failures=$((failures + BASH_REMATCH[2]))
        echo "$name: $summary"
    else
        miss "$name" "ended without its summary line (see $run_dir/$log_file)"
    fi
}

# Check the tools
for tool in iverilog vvp verilator cmake; do
    if ! command -v "$tool" >/dev/null; then
        miss tools "$tool not found"
    fi
done

logic_sources=()
for file in "$root"/rtl/*.sv; do
    case $(basename "$file") in
        mash_cosim.sv) ;;
        *) logic_sources+=("$file") ;;
    esac
done

# Run the Icarus reset test
log "compile and run tests/rtl/logic_reset_tb.sv"
if iverilog -g2012 -Wall -Wno-timescale -I "$root/tests/rtl" -o reset_tb.vvp \
        "$root/tests/rtl/logic_reset_tb.sv" "${logic_sources[@]}" >reset_compile.log 2>&1; then
    if ! vvp -N reset_tb.vvp >reset.log 2>&1; then
        miss reset_test "vvp exited with an error (see $run_dir/reset.log)"
    fi
    grep -E '^(PASS|FAIL) ' reset.log | sed 's/^/reset: /' || true
    tally reset_test reset.log
else
    cat reset_compile.log >&2
    miss reset_test "the testbench did not compile"
fi

# Build the model with the logic bench
log "build the model and model/bench/logic_bench.cpp (one core)"
if cmake -S "$root/model" -B model -DCMAKE_BUILD_TYPE=Release >model_configure.log 2>&1 \
        && cmake --build model --target logic_bench -j 1 >model_build.log 2>&1; then
    model_built=1
else
    tail -n 30 model_configure.log model_build.log >&2 || true
    miss model_build "the model or its logic bench did not build"
    model_built=0
fi

# Take each corner's parameters
parameters=()
for corner in tt ss ff; do
    file=$root/model/params/$corner.params
    if [ ! -f "$file" ]; then
        miss "params_$corner" "model/params/$corner.params is missing"
        model_built=0
    fi
    parameters+=("--$corner" "$file")
done

# Run the model cases
if [ "$model_built" -eq 1 ]; then
    log "run the model cases"
    status=0
    model/bench/logic_bench "${parameters[@]}" >model.log 2>model_progress.log || status=$?
    grep -E '^(PASS|FAIL) ' model.log | sed 's/^/model: /' || true
    if [ "$status" -ne 0 ]; then
        miss model_cases "logic_bench exited with status $status (see $run_dir/model_progress.log)"
    fi
    tally model_cases model.log
fi

echo "failures = $failures"
[ "$broken" -eq 0 ]
