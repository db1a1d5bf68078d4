#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-${1:-}}
if [ -z "$work" ]; then
  echo "usage: bash flow/run.sh FOLDER (or with SIGNOFF_DIR set)" >&2
  exit 2
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

# abc hangs with any other TMPDIR, and TERM can be unset under the sign-off
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

flow=$work/orfs
results=$flow/results/sky130hd/calquad_dec/base
reports=$flow/reports/sky130hd/calquad_dec/base
logs=$flow/logs/sky130hd/calquad_dec/base

# place and route from a clean folder, run from the work folder so that
# anything the flow drops in its working directory stays there
rm -rf "$flow"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$flow" NUM_CORES=2 finish) > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: place and route failed, see $work/flow.log" >&2
  exit 1
fi

# timing at each corner on the routed database
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib rcx=$rules/rules.openrcx.sky130A.max.calibre ;;
    fast) lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib rcx=$rules/rules.openrcx.sky130A.min.calibre ;;
  esac
  if ! STA_CORNER=$corner STA_LIB=$lib STA_RCX=$rcx STA_ODB=$results/6_final.odb \
      STA_SDC=$root/flow/constraint.sdc STA_SPEF=$work/$corner.spef \
      STA_REPORT=$work/timing_$corner.rpt STA_PATHS=$work/paths_$corner.rpt \
      openroad -no_init -exit -threads 1 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -n 20 "$work/sta_$corner.log" >&2
    echo "flow: timing at the $corner corner failed, see $work/sta_$corner.log" >&2
    exit 1
  fi
done

# figures
# the leakage is read from ff_100C_1v95, the kit's ff library nearest ff_hot (85 C, 1.98 V):
# its 15 C over ff_hot raises leakage far more than its 30 mV under it lowers it, so the sum errs high
cd "$root"
python3 -m calquad.flowreport \
  --timing "$work/timing_slow.rpt" "$work/timing_fast.rpt" \
  --drc "$reports/5_route_drc.rpt" --antenna "$reports/drt_antennas.log" \
  --route-log "$logs/5_2_route.log" --groups sclk asynchronous \
  --leakage-liberty "$libs/sky130_fd_sc_hd__ff_100C_1v95.lib" --netlist "$results/6_final.v"

# cpu time of the flow and the timing runs, for the sign-off's time table
# times goes through a file because in a pipeline it runs in a subshell with no children
times > "$work/times.log"
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/)
  printf "cpu_minutes = %.4f\n", u[1] + u[2] / 60 + s[1] + s[2] / 60 }' "$work/times.log"
