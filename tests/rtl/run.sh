#!/usr/bin/env bash
# RTL testbench run

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
build=${1:-$root/build/rtl}
mkdir -p "$build"
passed=0
failed=0

# Check the tools
for tool in iverilog vvp verilator; do
    if ! command -v "$tool" >/dev/null; then
        echo "FAIL $tool not found"
        echo "0 passed, 1 failed"
        exit 1
    fi
done

logic_sources=()
for file in "$root"/rtl/*.sv; do
    case $(basename "$file") in
        mash_cosim.sv) ;;
        *) logic_sources+=("$file") ;;
    esac
done

# Lint the RTL as the flow and the model will read it
lint() {
    local name=$1
    shift
    echo "lint $name" >&2
    if verilator --lint-only -Wall "$@" >"$build/lint_$name.log" 2>&1; then
        echo "PASS lint $name"
        passed=$((passed + 1))
    else
        cat "$build/lint_$name.log"
        echo "FAIL lint $name"
        failed=$((failed + 1))
    fi
}

lint mash "$root/rtl/mash.sv"
lint nahir_logic --top-module nahir_logic "${logic_sources[@]}"

# Compile and run one testbench, and take its counts from its last line
run_bench() {
    local name=$1
    shift
    local status=0
    local summary

    echo "compile tests/rtl/$name.sv" >&2
    if ! iverilog -g2012 -Wall -Wno-timescale -I "$root/tests/rtl" -o "$build/$name.vvp" \
            "$root/tests/rtl/$name.sv" "$@" 2>"$build/$name.compile.log"; then
        cat "$build/$name.compile.log"
        echo "FAIL $name compile"
        failed=$((failed + 1))
        return
    fi

    echo "run tests/rtl/$name.sv" >&2
    vvp -N "$build/$name.vvp" "${plusargs[@]}" | tee "$build/$name.log" \
        | grep -v -E '^[0-9]+ passed, [0-9]+ failed$' || status=$?
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/$name.log" | tail -n 1 || true)
    if [[ $summary =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
        passed=$((passed + BASH_REMATCH[1]))
        failed=$((failed + BASH_REMATCH[2]))
        if [ "$status" -ne 0 ] && [ "${BASH_REMATCH[2]}" -eq 0 ]; then
            echo "FAIL $name exit status $status"
            failed=$((failed + 1))
        fi
    else
        echo "FAIL $name ended without its summary"
        failed=$((failed + 1))
    fi
}

plusargs=(+cases="$root/tests/cases/mash.txt")
run_bench mash_tb "$root/rtl/mash.sv"

plusargs=()
run_bench logic_reset_tb "${logic_sources[@]}"
run_bench logic_sequence_tb "${logic_sources[@]}"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
