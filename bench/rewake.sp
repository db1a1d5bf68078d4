* calquad re-wake testbench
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

* active from the operating point, asleep from 76 ns, awake again at 176 ns
VEN en_s 0 pwl(0 {vdd} 75.5n {vdd} 76.5n 0 175.5n 0 176.5n {vdd})
REN en_s en 50

* reset held, so both rails sit at code 0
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

* a 15 ps step and reltol 3e-3 hold the figures of 10 ps and 1e-3 (make step-check)
.option reltol=3e-3

.control
save time v(load) v(lo_ref) v(en) v(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
tran 2p 437n 0 15p
write rewake.raw time v(load) v(lo_ref) v(en) v(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
rusage totalcputime
.endc
.end
