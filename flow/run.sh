#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh  -  kavs_seq through the kit's stock OpenROAD flow, then its checks
#------------------------------------------------------------------------------
# From anywhere: flow/run.sh (make flow).  Environment:
#   KAVS_SEQ_RTL  the RTL to build (default rtl/kavs_seq.sv)
#   FLOW_CORES    cores for OpenROAD (default 2)
# Steps: the stock ORFS flow (synthesis to the final report) on flow/config.mk,
# in build/flow/; OpenSTA on the routed block at the slow and at the fast
# corner, one Liberty a process (flow/sta.tcl, the flow's own extraction, the
# SDC with its 5% derate); the reset test tb/kavs_seq_reset_tb.sv in Icarus on
# the RTL and on the routed netlist with the kit's cell Verilog.
# Last lines, the figures:
#   reset_unknown_outputs = N  PRE or READY X/Z on the routed netlist after reset
#   reset_failures = N         its functional failures, plus the RTL's, plus segments
#                              whose edge counts differ between the two
#   route_violations = N       the detailed router's violations after its last pass
#   setup_slack_ns = X         worst over slow and fast, routed, 5% derate
#   hold_slack_ns = X          likewise
# Exit status non-zero when a step fails, a report is missing or a figure is not
# read; the figures themselves are for sign-off to judge.

set -uo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
RTL=$(realpath -m "${KAVS_SEQ_RTL:-$ROOT/rtl/kavs_seq.sv}")
CORES=${FLOW_CORES:-2}
WORK=$ROOT/build/flow
die() { echo "flow: $*" >&2; exit 1; }

# ---- Inputs ----
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME does not name ORFS's flow folder"
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT not set"
[ -f "$RTL" ] || die "$RTL missing"
PLAT=$FLOW_HOME/platforms/ihp-sg13g2
CELLS_V=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for f in "$PLAT/lib/sg13g2_stdcell_slow_1p08V_125C.lib" "$PLAT/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
         "$CELLS_V/sg13g2_stdcell.v" "$CELLS_V/sg13g2_udp.v"; do
    [ -f "$f" ] || die "$f missing"
done

rm -rf "$WORK" && mkdir -p "$WORK/sta" "$WORK/sim" || die "cannot make $WORK"
RES=$WORK/results/ihp-sg13g2/kavs_seq/base
LOGS=$WORK/logs/ihp-sg13g2/kavs_seq/base
REPS=$WORK/reports/ihp-sg13g2/kavs_seq/base
t0=$SECONDS

# ---- 1. The stock flow, synthesis to the final report ----
echo "flow: ORFS on $RTL ($CORES cores), log build/flow/orfs.log"
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
     NUM_CORES="$CORES" KAVS_ROOT="$ROOT" KAVS_SEQ_RTL="$RTL" finish \
     >"$WORK/orfs.log" 2>&1 || { tail -25 "$WORK/orfs.log" >&2; die "the ORFS flow failed"; }
for f in "$RES/6_final.odb" "$RES/6_final.spef" "$RES/6_final.v" "$LOGS/5_2_route.json" \
         "$REPS/5_route_drc.rpt"; do
    [ -f "$f" ] || die "$f missing after the flow"
done

# ---- 2. Route violations: the router's own count, and its report's ----
viol_json=$(python3 -c 'import json,sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
            "$LOGS/5_2_route.json") || die "no violation count in $LOGS/5_2_route.json"
viol_rpt=$(grep -c '^ *violation type' "$REPS/5_route_drc.rpt")
route_violations=$(( viol_json > viol_rpt ? viol_json : viol_rpt ))

# ---- 3. OpenSTA at each corner on the routed block (two processes at once) ----
pids=()
for c in slow fast; do
    case $c in
        slow) lib=$PLAT/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$PLAT/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    KAVS_CORNER=$c KAVS_LIB=$lib KAVS_RESULTS=$RES KAVS_SDC=$ROOT/flow/constraint.sdc \
    KAVS_REPORT=$WORK/sta/$c.rpt \
        openroad -no_init -no_splash -exit -threads 1 "$ROOT/flow/sta.tcl" \
        >"$WORK/sta/$c.log" 2>&1 &
    pids+=($!)
done
wait_ok=0
for p in "${pids[@]}"; do wait "$p" || wait_ok=1; done
[ $wait_ok -eq 0 ] || die "OpenSTA failed, logs in build/flow/sta/"

# the SDC must name only what exists (OpenSTA only warns)
if grep -h 'WARNING.*not found' "$WORK/sta/slow.log" "$WORK/sta/fast.log" >&2; then
    die "flow/constraint.sdc names a port, pin or cell that the routed block lacks"
fi

# one figure from a log: NAME = NUMBER, finite and smaller than 1e6 (no "no path" INF)
fig() {
    local v
    v=$(sed -nE "s/^$2 = (-?[0-9]+(\.[0-9]+)?)\$/\1/p" "$1" | tail -1)
    [ -n "$v" ] && awk -v x="$v" 'BEGIN { exit !(x < 1e6 && x > -1e6) }' || return 1
    echo "$v"
}
for c in slow fast; do
    for k in setup hold; do
        v=$(fig "$WORK/sta/$c.log" "sta_${c}_${k}_ns") || die "no $k slack read at $c (build/flow/sta/$c.log)"
        declare "${k}_$c=$v"
    done
done
setup_slack=$(awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { print (a < b ? a : b) }')
hold_slack=$(awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { print (a < b ? a : b) }')
cells=$(grep -cE '^ *sg13g2_[a-z0-9_]+ +[^ ]+ +\(' "$RES/6_final.v")
die_um=$(sed -nE 's/^sta_die_um = ([0-9.]+ x [0-9.]+)$/\1/p' "$WORK/sta/slow.log")

# ---- 4. The reset test: RTL, then the routed netlist with the kit's cells ----
# Icarus stops on the kit's 'ifnone' lines beside edge-sensitive paths (all its
# path delays are 0): a run-time copy without those lines, in build/flow/sim/.
SIM=$WORK/sim
awk '/^[ \t]*ifnone[ \t]*$/ { getline; next } { print }' "$CELLS_V/sg13g2_stdcell.v" \
    >"$SIM/sg13g2_stdcell.v" || die "cannot copy the cell Verilog"
TB=$ROOT/tb/kavs_seq_reset_tb.sv
iverilog -g2012 -Wall -o "$SIM/rtl.vvp" "$TB" "$RTL" >"$SIM/rtl_compile.log" 2>&1 \
    || { cat "$SIM/rtl_compile.log" >&2; die "the reset test does not compile on the RTL"; }
iverilog -g2012 -o "$SIM/routed.vvp" "$TB" "$RES/6_final.v" "$SIM/sg13g2_stdcell.v" \
    "$CELLS_V/sg13g2_udp.v" >"$SIM/routed_compile.log" 2>&1 \
    || { cat "$SIM/routed_compile.log" >&2; die "the reset test does not compile on the routed netlist"; }
vvp -n "$SIM/rtl.vvp" >"$SIM/rtl.log" 2>&1 || die "the reset test failed to run on the RTL"
vvp -n "$SIM/routed.vvp" >"$SIM/routed.log" 2>&1 || die "the reset test failed to run on the routed netlist"
for r in rtl routed; do
    for k in unknown_outputs failures; do
        v=$(sed -nE "s/^$k = ([0-9]+)\$/\1/p" "$SIM/$r.log" | tail -1)
        [ -n "$v" ] || die "the reset test did not run to its end on $r (build/flow/sim/$r.log)"
        declare "${k}_$r=$v"
    done
done
grep '^trace:' "$SIM/rtl.log" >"$SIM/rtl.trace"
grep '^trace:' "$SIM/routed.log" >"$SIM/routed.trace"
[ -s "$SIM/rtl.trace" ] || die "no segment traced on the RTL"
trace_diff=$(diff "$SIM/rtl.trace" "$SIM/routed.trace" | grep -c '^[<>]')
reset_failures=$(( failures_routed + failures_rtl + trace_diff ))

# ---- Figures ----
echo "flow: $cells cells on a die of $die_um um, run time $(( SECONDS - t0 )) s"
echo "flow: routed netlist traces against the RTL's: $trace_diff lines differ"
echo "cells = $cells"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "reset_rtl_unknown_outputs = $unknown_outputs_rtl"
echo "reset_rtl_failures = $failures_rtl"
echo "reset_unknown_outputs = $unknown_outputs_routed"
echo "reset_failures = $reset_failures"
echo "route_violations = $route_violations"
echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
