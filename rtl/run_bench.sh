#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_bench.sh  sequencer bench and reset tests in Icarus
# ---------------------------------------------------------------------------

set -u -o pipefail

out=${SIGNOFF_DIR:-build/seq}
design=rtl/rotpix_seq.sv
benches=rtl/tb

fail() {
    echo "run_bench.sh: $*" >&2
    exit 1
}

# ---- tools ----------------------------------------------------------------

for tool in iverilog vvp yosys yosys-config; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
cells=$(yosys-config --datdir)/simcells.v
[ -f "$cells" ] || fail "Yosys cell library $cells not found"
[ -f "$design" ] || fail "$design not found"

mkdir -p "$out" || fail "cannot create $out"
rm -f "$out"/seq_tb.* "$out"/reset_rtl.* "$out"/reset_netlist.* "$out"/rotpix_seq_netlist.v "$out"/yosys.log

# ---- compile --------------------------------------------------------------

iverilog -g2012 -Wall -s seq_tb -o "$out/seq_tb.vvp" \
    "$benches/seq_tb.sv" "$design" > "$out/seq_tb.compile.log" 2>&1 \
    || fail "seq_tb does not compile, see $out/seq_tb.compile.log"

iverilog -g2012 -Wall -s reset_tb -o "$out/reset_rtl.vvp" \
    "$benches/reset_tb.sv" "$design" > "$out/reset_rtl.compile.log" 2>&1 \
    || fail "reset_tb does not compile, see $out/reset_rtl.compile.log"

yosys -q -l "$out/yosys.log" \
    -p "read_slang $design; synth -top rotpix_seq; write_verilog -noattr -noexpr $out/rotpix_seq_netlist.v" \
    > /dev/null 2>&1 || fail "synthesis failed, see $out/yosys.log"
grep -q '^module rotpix_seq' "$out/rotpix_seq_netlist.v" || fail "no rotpix_seq in the netlist"

# The netlist and the cell library carry no timescale and take the bench's.
iverilog -g2012 -s reset_tb -o "$out/reset_netlist.vvp" \
    "$benches/reset_tb.sv" "$out/rotpix_seq_netlist.v" "$cells" > "$out/reset_netlist.compile.log" 2>&1 \
    || fail "reset_tb does not compile on the netlist, see $out/reset_netlist.compile.log"

# ---- run ------------------------------------------------------------------

# Every bench ends itself at a clock count. One that stops without its
# closing line did not finish.
run() {
    vvp -n "$out/$1.vvp" < /dev/null > "$out/$1.log" 2>&1 || fail "$1 ended with an error, see $out/$1.log"
    grep -q '^bench complete$' "$out/$1.log" || fail "$1 did not finish, see $out/$1.log"
}

figure() {
    local value
    value=$(awk -v name="$2" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$out/$1.log")
    [[ $value =~ ^[0-9]+(\.[0-9]+)?$ ]] || return 1
    echo "$value"
}

run seq_tb
run reset_rtl
run reset_netlist

bench_failures=$(figure seq_tb failures)                || fail "no failures in seq_tb.log"
longest=$(figure seq_tb max_integration_ms)             || fail "no max_integration_ms in seq_tb.log"
row_time=$(figure seq_tb row_time_us)                   || fail "no row_time_us in seq_tb.log"
rtl_failures=$(figure reset_rtl failures)               || fail "no failures in reset_rtl.log"
rtl_unknowns=$(figure reset_rtl reset_unknowns)         || fail "no reset_unknowns in reset_rtl.log"
netlist_failures=$(figure reset_netlist failures)       || fail "no failures in reset_netlist.log"
netlist_unknowns=$(figure reset_netlist reset_unknowns) || fail "no reset_unknowns in reset_netlist.log"

for count in "$bench_failures" "$rtl_failures" "$rtl_unknowns" "$netlist_failures" "$netlist_unknowns"; do
    [[ $count =~ ^[0-9]+$ ]] || fail "count $count is not a whole number"
done

# ---- figures --------------------------------------------------------------

echo "failures = $((bench_failures + rtl_failures + netlist_failures))"
echo "reset_unknowns = $((rtl_unknowns + netlist_unknowns))"
echo "max_integration_ms = $longest"
echo "row_time_us = $row_time"
