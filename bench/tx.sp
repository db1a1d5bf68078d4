* calquad tx testbench
.include ../cells/calquad.spice
.include common/lo.sp
.include common/load.sp
.include common/decoder.sp
.include common/trim.sp

* dut
.param refrun=0
VDD vdd 0 {vdd}
XDUT vdd 0 en loip loin loqp loqn ci0 ci1 ci2 ci3 ci4 ci5 ci6
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 tri0 tri1 tri2 tri3 tri4 tri5
+ trq0 trq1 trq2 trq3 trq4 trq5 outp outn calquad

* enable, high from the start in the reference run
VEN en_s 0 pwl(0 {vdd*refrun} 9.5n {vdd*refrun} 10.5n {vdd})
REN en_s en 50

* reset, held in the reference run
VRST rst_s 0 pwl(0 0 4.5n 0 5.5n {vdd*(1-refrun)})
RRST rst_s rst_n 50

* symbol clock, rising at 20 + 50k ns
VCLK clk_s 0 pulse(0 {vdd} 19.5n 1n 1n 24n 50n)
RCLK clk_s sclk 50

* qpsk data, launched on falling edges, all bits of a rail alike
VDI di_s 0 pwl(0 0 244.5n 0 245.5n {vdd} 294.5n {vdd} 295.5n 0 394.5n 0 395.5n {vdd}
+ 444.5n {vdd} 445.5n 0 494.5n 0 495.5n {vdd} 594.5n {vdd} 595.5n 0)
VDQ dq_s 0 pwl(0 0 244.5n 0 245.5n {vdd} 344.5n {vdd} 345.5n 0 494.5n 0 495.5n {vdd}
+ 544.5n {vdd} 545.5n 0 594.5n 0 595.5n {vdd} 644.5n {vdd} 645.5n 0)
RDI2 di_s di2 50
RDI1 di_s di1 50
RDI0 di_s di0 50
RDQ2 dq_s dq2 50
RDQ1 dq_s dq1 50
RDQ0 dq_s dq0 50

* the reference run starts at the operating point with EN high; its last 73 periods, after 50 ns, give the settled envelope
* a 15 ps step and reltol 3e-3 hold the figures of 10 ps and 1e-3 (make step-check)
.option reltol=3e-3

.control
save time v(load) v(lo_ref) v(sclk) v(en) v(vdd) i(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6) v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
tran 2p 672n 0 15p
write tx.raw time v(load) v(lo_ref) v(sclk) v(en) v(vdd) i(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6) v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
alterparam refrun=1
reset
save time v(load) v(lo_ref)
tran 2p 80n 0 15p
write tx_ref.raw time v(load) v(lo_ref)
rusage totalcputime
.endc
.end
