#!/bin/bash
set -euo pipefail

iverilog -g2012 -o "$SIGNOFF_DIR/calquad_dec_tb" rtl/calquad_dec.sv bench/logic/calquad_dec_tb.sv
cd "$SIGNOFF_DIR"
vvp -n calquad_dec_tb | tee logic.log

# the figures stand only for a run that reached its last cycle
if ! grep -qx 'cycles = 20067' logic.log; then
  echo "logic: the simulation stopped before cycle 20067" >&2
  exit 1
fi

# cpu time of the compile and the run, for the sign-off's time table
# times goes through a file because in a pipeline it runs in a subshell with no children
times > times.log
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/)
  printf "cpu_minutes = %.4f\n", u[1] + u[2] / 60 + s[1] + s[2] / 60 }' times.log
