#!/bin/sh
set -e
: "${FLOW_HOME:?must name the flow folder of OpenROAD-flow-scripts}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
design=ihp-sg13g2/lunwl_ctrl/base
results=$work/results/$design
reports=$work/reports/$design

# start clean, so that no report of an earlier RTL survives
for folder in logs objects reports results; do
    rm -rf "$work/$folder/$design"
done
rm -f "$work/report.log"
mkdir -p "$work"

# make check runs the configurations under make -j, whose jobserver and -k
# would reach the flow's own make and break the order of its steps
unset MAKEFLAGS MFLAGS MAKELEVEL
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish drc

# The deck's global density rules cover a whole chip (35 % metal, 800 um
# windows), so they are run once more without them and counted apart.
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc_local.lyrdb" \
    -rd densityRules=false -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
    > "$work/logs/$design/6_drc_local.log" 2>&1

LUNWL_RESULTS=$results LUNWL_FLOW=$root/flow \
    openroad -no_init -threads 2 -exit "$root/flow/report.tcl" > "$work/report.log.partial"
mv "$work/report.log.partial" "$work/report.log"
