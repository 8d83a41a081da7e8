#!/bin/sh
# Trim search logic flow
# OpenROAD-flow-scripts to a routed block, KLayout DRC, then OpenSTA at each corner alone.
# Prints slack_slow_ns and slack_fast_ns (worst setup or hold slack, 5% derate) and
# violations (detailed-route DRC, antenna, KLayout DRC, and slew, capacitance and fanout at
# both corners). Run from the project root; outputs in build/flow.
set -eu

ROOT=$(pwd)
WORK=$ROOT/build/flow
RESULTS=$WORK/results/ihp-sg13g2/sar_trim/base
LIBS=$FLOW_HOME/platforms/ihp-sg13g2/lib
CORES=${NUM_CORES:-2}

rm -rf "$WORK"
mkdir -p "$WORK"
started=$(date +%s)

# Synthesis to routed block
echo "flow: OpenROAD-flow-scripts, log in build/flow/flow.log"
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" PROJECT_ROOT="$ROOT" \
    WORK_HOME="$WORK" NUM_CORES="$CORES" finish > "$WORK/flow.log" 2>&1 || {
    tail -30 "$WORK/flow.log"; echo "flow: OpenROAD-flow-scripts failed"; exit 1; }
[ -s "$RESULTS/6_final.odb" ] && [ -s "$RESULTS/6_final.gds" ] && [ -s "$RESULTS/6_final.spef" ] || {
    echo "flow: final odb, gds or spef missing"; exit 1; }

# KLayout DRC, one thread
# The deck's density rules are global or per 800 um square of chip: the die's fill meets them,
# not a block of a few thousand square microns, so they are left to the top level.
echo "flow: KLayout DRC without the chip-level density rules"
klayout -zz -rd in_gds="$RESULTS/6_final.gds" -rd report_file="$WORK/drc.lyrdb" -rd threads=1 \
    -rd densityRules=false \
    -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$WORK/drc.log" 2>&1 || {
    tail -20 "$WORK/drc.log"; echo "flow: KLayout DRC failed"; exit 1; }
[ -s "$WORK/drc.lyrdb" ] || { echo "flow: no DRC report"; exit 1; }
drc=$(grep -c "<value>" "$WORK/drc.lyrdb" || true)

# Static timing with one corner loaded at a time, on the extracted block
for corner in slow fast; do
    if [ $corner = slow ]; then lib=$LIBS/sg13g2_stdcell_slow_1p08V_125C.lib; else lib=$LIBS/sg13g2_stdcell_fast_1p32V_m40C.lib; fi
    cat > "$WORK/sta_$corner.tcl" <<TCL
read_db $RESULTS/6_final.odb
read_liberty $lib
read_sdc $ROOT/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $RESULTS/6_final.spef
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "setup_worst [sta::worst_slack_cmd max]"
puts "hold_worst [sta::worst_slack_cmd min]"
puts "antenna_nets [check_antennas]"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical_violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
TCL
    openroad -exit -no_init -threads 1 "$WORK/sta_$corner.tcl" > "$WORK/sta_$corner.log" 2>&1 || {
        tail -20 "$WORK/sta_$corner.log"; echo "flow: timing at $corner failed"; exit 1; }
done

# Figures
# A slack beyond a microsecond means no timed path
slack() {
    awk '/^setup_worst /{s=$2} /^hold_worst /{h=$2} END{ if (s == "" || h == "") exit 1;
         m = (s < h) ? s : h; if (m > 1e-6 || m < -1e-6) exit 1; printf "%.3f\n", m * 1e9 }' "$WORK/sta_$1.log"
}
slow=$(slack slow) || { echo "flow: no slack at slow"; exit 1; }
fast=$(slack fast) || { echo "flow: no slack at fast"; exit 1; }
route=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]*\).*/\1/p' "$WORK/logs/ihp-sg13g2/sar_trim/base/5_2_route.json" | tail -1)
[ -n "$route" ] || { echo "flow: no route DRC count"; exit 1; }
antenna=$(sed -n 's/^antenna_nets \([0-9]*\)$/\1/p' "$WORK/sta_slow.log")
[ -n "$antenna" ] || { echo "flow: no antenna count"; exit 1; }
electrical=0
for corner in slow fast; do
    count=$(sed -n 's/^electrical_violations \([0-9]*\)$/\1/p' "$WORK/sta_$corner.log")
    [ -n "$count" ] || { echo "flow: no slew, capacitance and fanout count at $corner"; exit 1; }
    electrical=$((electrical + count))
done

echo "flow: route DRC $route, antenna $antenna, KLayout DRC $drc, slew/capacitance/fanout $electrical; $(($(date +%s) - started)) s wall"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
echo "violations = $((route + antenna + drc + electrical))"
