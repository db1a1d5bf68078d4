* calquad match testbench
.include ../cells/calquad.spice
.include common/lo.sp
.include common/load.sp
.include common/decoder.sp
.include common/trim.sp

* dut
VDD vdd 0 {vdd}
XDUT vdd 0 en loip loin loqp loqn ci0 ci1 ci2 ci3 ci4 ci5 ci6
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 tri0 tri1 tri2 tri3 tri4 tri5
+ trq0 trq1 trq2 trq3 trq4 trq5 outp outn calquad

* sources
VEN en_s 0 {vdd}
REN en_s en 50
VRST rst_s 0 pwl(0 0 4.5n 0 5.5n {vdd})
RRST rst_s rst_n 50
* clock and data, written by bench/match_codes.py 8 40, the first capture after the buffers' release
VCLK clk_s 0 pulse(0 {vdd} 7.5n 1n 1n 3n 8n)
RCLK clk_s sclk 50
VDI2 di2_s 0 pwl(0 {vdd*0} 67.5n {vdd*0} 68.5n {vdd*1} 163.5n {vdd*1} 164.5n {vdd*0})
RDI2 di2_s di2 50
VDI1 di1_s 0 pwl(0 {vdd*0} 51.5n {vdd*0} 52.5n {vdd*1} 67.5n {vdd*1} 68.5n {vdd*0} 83.5n {vdd*0} 84.5n {vdd*1} 163.5n {vdd*1} 164.5n {vdd*0})
RDI1 di1_s di1 50
VDI0 di0_s 0 pwl(0 {vdd*0} 43.5n {vdd*0} 44.5n {vdd*1} 51.5n {vdd*1} 52.5n {vdd*0} 59.5n {vdd*0} 60.5n {vdd*1} 67.5n {vdd*1} 68.5n {vdd*0} 75.5n {vdd*0} 76.5n {vdd*1} 83.5n {vdd*1} 84.5n {vdd*0} 91.5n {vdd*0} 92.5n {vdd*1} 163.5n {vdd*1} 164.5n {vdd*0})
RDI0 di0_s di0 50
VDQ2 dq2_s 0 pwl(0 {vdd*1} 99.5n {vdd*1} 100.5n {vdd*0} 131.5n {vdd*0} 132.5n {vdd*1} 163.5n {vdd*1} 164.5n {vdd*0})
RDQ2 dq2_s dq2 50
VDQ1 dq1_s 0 pwl(0 {vdd*1} 99.5n {vdd*1} 100.5n {vdd*0} 115.5n {vdd*0} 116.5n {vdd*1} 131.5n {vdd*1} 132.5n {vdd*0} 147.5n {vdd*0} 148.5n {vdd*1} 163.5n {vdd*1} 164.5n {vdd*0})
RDQ1 dq1_s dq1 50
VDQ0 dq0_s 0 pwl(0 {vdd*1} 99.5n {vdd*1} 100.5n {vdd*0} 107.5n {vdd*0} 108.5n {vdd*1} 115.5n {vdd*1} 116.5n {vdd*0} 123.5n {vdd*0} 124.5n {vdd*1} 131.5n {vdd*1} 132.5n {vdd*0} 139.5n {vdd*0} 140.5n {vdd*1} 147.5n {vdd*1} 148.5n {vdd*0} 155.5n {vdd*0} 156.5n {vdd*1} 163.5n {vdd*1} 164.5n {vdd*0})
RDQ0 dq0_s dq0 50

* a 15 ps step and reltol 3e-3 hold the figures of 10 ps and 1e-3 (make step-check)
.option reltol=3e-3

.control
save time v(load) v(lo_ref) v(sclk) v(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
tran 2p 178n 0 15p
write match.raw time v(load) v(lo_ref) v(sclk) v(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
rusage totalcputime
.endc
.end
