#!/usr/bin/env bash
# Self-test of the tracking filter: the Icarus bench tests/logic/tb_track.sv (its own counts) and a
# Yosys read_slang synthesis of rtl/picoskew_track.sv (one check: it builds, passes `check`, and
# has no latch). A tool that is missing or fails counts as a failure. Prints "N passed, N failed";
# exits non-zero on any failure.
set -u
cd "$(dirname "$0")/../.."
out=build/logic
mkdir -p "$out"
pass=0
fail=0

for tool in iverilog vvp yosys; do
    command -v "$tool" >/dev/null || { echo "FAIL: $tool not found"; fail=$((fail + 1)); }
done

# Icarus bench
if iverilog -g2012 -Wall -Wno-timescale -o "$out/tb_track.vvp" \
        rtl/picoskew_track.sv tests/logic/tb_track.sv >"$out/iverilog.log" 2>&1; then
    if [ -s "$out/iverilog.log" ]; then
        echo "FAIL: iverilog warnings:"; cat "$out/iverilog.log"; fail=$((fail + 1))
    fi
    vvp -n "$out/tb_track.vvp" >"$out/tb_track.log" 2>&1
    rc=$?
    grep -E '^(FAIL|loop)' "$out/tb_track.log"
    counts=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/tb_track.log" | tail -1)
    if [ $rc -ne 0 ] || [ -z "$counts" ]; then
        echo "FAIL: the bench did not finish (vvp exit $rc, see $out/tb_track.log)"
        fail=$((fail + 1))
    else
        pass=$((pass + ${counts%% passed*}))
        f=${counts#*, }; fail=$((fail + ${f%% failed}))
    fi
else
    echo "FAIL: iverilog:"; cat "$out/iverilog.log"; fail=$((fail + 1))
fi

# Yosys (read_slang): synthesisable, clean, no latch
if yosys -q -l "$out/yosys.log" -p 'read_slang rtl/picoskew_track.sv; synth -top picoskew_track;
        check -assert; select -assert-none t:*DLATCH* t:*dlatch*; stat' >/dev/null 2>&1; then
    pass=$((pass + 1))
else
    echo "FAIL: yosys synthesis (see $out/yosys.log)"; fail=$((fail + 1))
fi

echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
