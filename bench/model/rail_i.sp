* calquad model bench, rail run I
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../cells/calquad.spice
.include sources.sp
.include ../common/trim.sp
.include ../common/load.sp
.include ../common/decoder.sp

* Q lo at rest, so the Q quad carries DC only
.param lo_q_amp=0

* enable: settled at code 7 to 70 ns, low from 70.5 to 80.5 ns, then awake
* EN falls late enough that the 73 settled periods before it start after 40 ns, clear of the lo buffers' release
VEN en_s 0 pwl(0 {vdd} 70n {vdd} 71n 0 80n 0 81n {vdd})
REN en_s en 50

* I = 7 from the first capture at 8 ns; then I = 0..7 captured at 184 + 8k ns
VDI2 di2_s 0 pwl(0 {vdd} 179.5n {vdd} 180.5n 0 211.5n 0 212.5n {vdd})
VDI1 di1_s 0 pwl(0 {vdd} 179.5n {vdd} 180.5n 0 195.5n 0 196.5n {vdd} 211.5n {vdd} 212.5n 0 227.5n 0 228.5n {vdd})
VDI0 di0_s 0 pwl(0 {vdd} 179.5n {vdd} 180.5n 0 187.5n 0 188.5n {vdd} 195.5n {vdd} 196.5n 0 203.5n 0 204.5n {vdd}
+ 211.5n {vdd} 212.5n 0 219.5n 0 220.5n {vdd} 227.5n {vdd} 228.5n 0 235.5n 0 236.5n {vdd})
VDQ2 dq2_s 0 0
VDQ1 dq1_s 0 0
VDQ0 dq0_s 0 0

.option reltol=3e-3

.control
save time v(load) v(sclk) v(en) v(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
tran 2p 248.5n 0 15p
write rail_i.raw time v(load) v(sclk) v(en) v(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
rusage totalcputime
.endc
.end
