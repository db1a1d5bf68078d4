* calquad model bench, rail run I
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../cells/calquad.spice
.include sources.sp
.include ../common/load.sp
.include ../common/decoder.sp

* Q lo at rest, so the Q quad carries DC only
.param lo_q_amp=0

* enable: settled at code 7 to 46 ns, low from 46.5 to 56.5 ns, then awake
VEN en_s 0 pwl(0 {vdd} 46n {vdd} 47n 0 56n 0 57n {vdd})
REN en_s en 50

* I = 7 from the first capture at 8 ns; then I = 0..7 captured at 160 + 8k ns
VDI2 di2_s 0 pwl(0 {vdd} 155.5n {vdd} 156.5n 0 187.5n 0 188.5n {vdd})
VDI1 di1_s 0 pwl(0 {vdd} 155.5n {vdd} 156.5n 0 171.5n 0 172.5n {vdd} 187.5n {vdd} 188.5n 0 203.5n 0 204.5n {vdd})
VDI0 di0_s 0 pwl(0 {vdd} 155.5n {vdd} 156.5n 0 163.5n 0 164.5n {vdd} 171.5n {vdd} 172.5n 0 179.5n 0 180.5n {vdd}
+ 187.5n {vdd} 188.5n 0 195.5n 0 196.5n {vdd} 203.5n {vdd} 204.5n 0 211.5n 0 212.5n {vdd})
VDQ2 dq2_s 0 0
VDQ1 dq1_s 0 0
VDQ0 dq0_s 0 0

.option reltol=3e-3

.control
save time v(load) v(sclk) v(en) v(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
tran 2p 224.5n 0 15p
write rail_i.raw time v(load) v(sclk) v(en) v(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
rusage totalcputime
.endc
.end
