* calquad sleep testbench
.include ../cells/calquad.spice
.include common/lo.sp
.include common/load.sp
.include common/decoder.sp
.include common/trim.sp
.param lo_amp=0

VDD vdd 0 pwl(0 0 100n {vdd})
XDUT vdd 0 en loip loin loqp loqn ci0 ci1 ci2 ci3 ci4 ci5 ci6
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 tri0 tri1 tri2 tri3 tri4 tri5
+ trq0 trq1 trq2 trq3 trq4 trq5 outp outn calquad
VEN en_s 0 0
REN en_s en 50
VRST rst_s 0 0
RRST rst_s rst_n 50
VCLK clk_s 0 0
RCLK clk_s sclk 50
VDI di_s 0 0
RDI2 di_s di2 50
RDI1 di_s di1 50
RDI0 di_s di0 50
RDQ2 di_s dq2 50
RDQ1 di_s dq1 50
RDQ0 di_s dq0 50

.control
save time v(vdd) i(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
tran 100p 1000n 0 1n
write sleep.raw time v(vdd) i(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
rusage totalcputime
.endc
.end
