* calquad model bench, check run
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../cells/calquad.spice
.include sources.sp
.include ../common/trim.sp
.include ../common/load.sp
.include ../common/decoder.sp

VEN en_s 0 {vdd}
REN en_s en 50

* (7,7) (7,0) (0,7) (0,0) captured at 40, 48, 56, 64 ns
* the first window opens at 43.9 ns, after the lo buffers' release has settled
VDI2 di2_s 0 pwl(0 {vdd} 51.5n {vdd} 52.5n 0)
VDI1 di1_s 0 pwl(0 {vdd} 51.5n {vdd} 52.5n 0)
VDI0 di0_s 0 pwl(0 {vdd} 51.5n {vdd} 52.5n 0)
VDQ2 dq2_s 0 pwl(0 {vdd} 43.5n {vdd} 44.5n 0 51.5n 0 52.5n {vdd} 59.5n {vdd} 60.5n 0)
VDQ1 dq1_s 0 pwl(0 {vdd} 43.5n {vdd} 44.5n 0 51.5n 0 52.5n {vdd} 59.5n {vdd} 60.5n 0)
VDQ0 dq0_s 0 pwl(0 {vdd} 43.5n {vdd} 44.5n 0 51.5n 0 52.5n {vdd} 59.5n {vdd} 60.5n 0)

.option reltol=3e-3

.control
save time v(load) v(sclk) v(en) v(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
tran 2p 72.5n 0 15p
write check.raw time v(load) v(sclk) v(en) v(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
rusage totalcputime
.endc
.end
