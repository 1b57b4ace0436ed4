#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  rotpix sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
python=${PYTHON_EXE:-python3}
cores=2

fail() {
    echo "flow: $1" >&2
    [ -n "${2:-}" ] && [ -f "$2" ] && tail -20 "$2" >&2
    exit 1
}

# tools and kit
for tool in make yosys openroad klayout "$python"; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
drc_deck=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
[ -f "$drc_deck" ] || fail "missing kit DRC: $drc_deck"

# fresh work folder
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results drc timing flow.log drc.log
mkdir timing

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$cores)
results=$work/results/ihp-sg13g2/rotpix_seq/base

# synthesis to GDS
# Yosys's abc can hang on a long TMPDIR, which a bench runner may set.
TMPDIR=/tmp "${orfs[@]}" finish > flow.log 2>&1 || fail "flow failed ($work/flow.log)" flow.log
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "flow left no $file"
done

# kit DRC
# Density is left out because it is judged on the whole chip after fill.
# run_drc.py ends with status 1 on markers too, so the report decides.
drc_status=0
"$python" "$drc_deck" --path="$results/6_final.gds" --topcell=rotpix_seq --run_dir="$work/drc" \
    --mp=$cores --no_density > drc.log 2>&1 || drc_status=$?

# timing at each corner
# Each corner gets a session of its own with only its Liberty loaded, on the
# parasitics that the flow extracted from the final layout.
sdc=$root/flow/constraint.sdc
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    libraries=$("${orfs[@]}" -s "print-$variable" 2>/dev/null | sed -n "s/^$variable: //p")
    [ -n "$libraries" ] || fail "the flow names no $variable"
    LIBERTY_FILES=$libraries FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef SEQUENCER_SDC=$sdc \
        openroad -exit -no_init -threads $cores "$root/flow/timing.tcl" > "timing/$corner.log" 2>&1 \
        || fail "timing failed at the $corner corner" "timing/$corner.log"
done

# figures
"$python" "$root/flow/reports.py" "$work" --drc-status $drc_status
