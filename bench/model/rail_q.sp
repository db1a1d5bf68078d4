* calquad model bench, rail run Q
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../cells/calquad.spice
.include sources.sp
.include ../common/trim.sp
.include ../common/load.sp
.include ../common/decoder.sp

* I lo at rest, so the I quad carries DC only
.param lo_i_amp=0

VEN en_s 0 {vdd}
REN en_s en 50

* I = 0; Q = 0..7 captured at 40 + 8k ns
* the first window opens at 43.9 ns, after the lo buffers' release has settled
VDI2 di2_s 0 0
VDI1 di1_s 0 0
VDI0 di0_s 0 0
VDQ2 dq2_s 0 pwl(0 0 67.5n 0 68.5n {vdd})
VDQ1 dq1_s 0 pwl(0 0 51.5n 0 52.5n {vdd} 67.5n {vdd} 68.5n 0 83.5n 0 84.5n {vdd})
VDQ0 dq0_s 0 pwl(0 0 43.5n 0 44.5n {vdd} 51.5n {vdd} 52.5n 0 59.5n 0 60.5n {vdd} 67.5n {vdd} 68.5n 0
+ 75.5n 0 76.5n {vdd} 83.5n {vdd} 84.5n 0 91.5n 0 92.5n {vdd})

.option reltol=3e-3

.control
save time v(load) v(sclk) v(en) v(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
tran 2p 104.5n 0 15p
write rail_q.raw time v(load) v(sclk) v(en) v(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
rusage totalcputime
.endc
.end
