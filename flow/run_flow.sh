#!/usr/bin/env bash
# Controller through the ORFS flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${FLOW_CORES:-2}
kit_verilog=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
stage_dir=$work/results/ihp-sg13g2/skew_trim_ctrl/base
out=$work/bench

export ROOT=$root PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 STAGE_DIR=$stage_dir OUT=$out

orfs() {
    make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        PROJECT_DIR="$root" WORK_HOME="$work" NUM_CORES="$cores" "$@" > "$work/orfs_$1.log" 2>&1 \
        || { tail -30 "$work/orfs_$1.log"; echo "flow: ORFS $1 failed"; exit 1; }
}

openroad_step() {
    openroad -no_init -threads "$cores" -exit "$root/flow/$1.tcl" > "$out/$1.log" 2>&1 \
        || { tail -30 "$out/$1.log"; echo "flow: $1.tcl failed"; exit 1; }
}

# Run one search in Icarus and keep its result line
search() {
    local name=$1
    shift
    iverilog -g2012 -s activity_tb -DVCD_FILE="\"$out/$name.vcd\"" -o "$out/$name.vvp" \
        "$root/flow/activity_tb.sv" "$@" -l "$kit_verilog/sg13g2_stdcell.v" -l "$kit_verilog/sg13g2_udp.v" \
        > "$out/${name}_compile.log" 2>&1 || { cat "$out/${name}_compile.log"; echo "flow: iverilog failed"; exit 1; }
    vvp -n "$out/$name.vvp" > "$out/$name.log"
    grep '^activity: search done' "$out/$name.log" | sed 's/ at .*//' \
        || { cat "$out/$name.log"; echo "flow: the $name search did not finish"; exit 1; }
}

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$out"

echo "flow: synthesis, floorplan, placement, clock tree and routing"
orfs route
echo "flow: final report and GDS"
orfs finish

echo "flow: extraction, slack and antennas"
openroad_step report

echo "flow: one search on the RTL and on the final netlist"
rtl_result=$(search rtl "$root/rtl/skew_trim_ctrl.sv")
gate_result=$(search search "$stage_dir/6_final.v")
echo "flow: RTL     $rtl_result"
echo "flow: netlist $gate_result"
if [ "$rtl_result" != "$gate_result" ]; then
    echo "flow: the final netlist ends the search differently from the RTL"
    exit 1
fi

echo "flow: power at the typical library"
openroad_step power

echo "flow: done"
