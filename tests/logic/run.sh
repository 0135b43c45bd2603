#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# run.sh  Self-test of the logic: Icarus benches and Yosys synthesis
# ------------------------------------------------------------------------------------------------
# A tool that is missing or fails, a warning from iverilog, or a bench that does not print its
# counts is a failure. Prints "N passed, N failed" and exits non-zero on any failure.
set -u
cd "$(dirname "$0")/../.."
out=build/logic
mkdir -p "$out"
pass=0
fail=0

for tool in iverilog vvp yosys; do
    command -v "$tool" >/dev/null || { echo "FAIL: $tool not found"; fail=$((fail + 1)); }
done

# Icarus benches: NAME, top-level files
run_bench() {
    local name=$1
    shift
    if iverilog -g2012 -Wall -Wno-timescale -I tests/logic -o "$out/$name.vvp" "$@" >"$out/$name.iverilog.log" 2>&1; then
        if [ -s "$out/$name.iverilog.log" ]; then
            echo "FAIL: iverilog warnings ($name):"; cat "$out/$name.iverilog.log"; fail=$((fail + 1))
        fi
        vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1
        local rc=$?
        grep -E '^(FAIL|loop|gain|reset_unknown_outputs|netlist)' "$out/$name.log"
        local counts
        counts=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/$name.log" | tail -1)
        if [ $rc -ne 0 ] || [ -z "$counts" ]; then
            echo "FAIL: $name did not finish (vvp exit $rc, see $out/$name.log)"
            fail=$((fail + 1))
        else
            echo "$name: $counts"
            pass=$((pass + ${counts%% passed*}))
            local f=${counts#*, }
            fail=$((fail + ${f%% failed}))
        fi
    else
        echo "FAIL: iverilog ($name):"; cat "$out/$name.iverilog.log"; fail=$((fail + 1))
    fi
}

run_bench tb_track rtl/picoskew_track.sv tests/logic/tb_track.sv
run_bench tb_ctrl rtl/*.sv tests/logic/tb_ctrl.sv

# Yosys (read_slang): the whole logic synthesisable, clean, no latch but the kit's clock gate cell;
# its netlist is then simulated beside the RTL
liberty=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
rm -f "$out/picoskew_ctrl_gl.v"
if [ -f "$liberty" ] && yosys -q -l "$out/yosys.log" -p "read_liberty -lib $liberty; read_slang -D SYNTHESIS rtl/*.sv;
        synth -top picoskew_ctrl;
        check -assert; select -assert-none t:*DLATCH* t:*dlatch*; stat;
        rename picoskew_ctrl picoskew_ctrl_gl; write_verilog -noattr $out/picoskew_ctrl_gl.v" >/dev/null 2>&1; then
    pass=$((pass + 1))
    flops=$(awk '/^ +[0-9]+ +cells$/ {n = 0} /^ +[0-9]+ +\$_S?DFF/ {n += $1} END {print n}' "$out/yosys.log")
    gates=$(awk '/^ +[0-9]+ +cells$/ {n = 0} /^ +[0-9]+ +sg13g2_lgcp_1$/ {n = $1} END {print n}' "$out/yosys.log")
    echo "yosys: picoskew_ctrl $(grep -E '^ +[0-9]+ +cells$' "$out/yosys.log" | tail -1 | tr -s ' '), $flops flops, $gates clock gates, no other latch"
else
    echo "FAIL: yosys synthesis (see $out/yosys.log, liberty $liberty)"; fail=$((fail + 1))
fi
run_bench tb_gl rtl/*.sv tests/logic/clkgate_cell.sv "$out/picoskew_ctrl_gl.v" tests/logic/tb_gl.sv

echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
