* Calquad tx bench: the whole modulator wakes and sends eight QPSK symbols
*
* The real decoder (d_cosim), bias, both LO buffers and the core, into the
* balun and 50 ohm. One VDD source feeds the IP and the balun centre tap. LO,
* SCLK, data, reset and EN come through 50 ohm, logic with 1 ns edges.
* Timeline (ns): reset low from 0, released at 20 (code (0,0)); EN rises at 50;
* (0,0) held to 350; SCLK 20 MHz rising at multiples of 50, data launched on
* the falling edges; eight symbols captured at 350, 400, ..., 700:
* (7,7) (0,7) (0,0) (7,0) (0,0) (7,7) (7,0) (0,7); (0,0) again at 750; EN
* falls at 760 (sleep after activity) and rises again at 960; (0,0) held to
* 1260. Then a second, short run starts from the operating point with EN high
* and the reset held (code (0,0)): the settled final envelope for wake_ns.
* calquad/post.py (tx) reads tx.raw and tx_ref.raw and prints the figures.
.include ../cells/tail_array.spice
.include ../cells/core.spice
.include ../cells/calquad.spice
.include common/lo.sp
.include common/load.sp
.include common/decoder.sp

.param refrun=0
VDD vdd 0 {vdd}
XDUT vdd 0 en loip loin loqp loqn ci0 ci1 ci2 ci3 ci4 ci5 ci6
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 outp outn calquad

* enable: high from the start in the reference run
VEN en_s 0 pwl(0 {vdd*refrun} 49.5n {vdd*refrun} 50.5n {vdd} 759.5n {vdd} 760.5n 0 959.5n 0 960.5n {vdd})
REN en_s en 50
* reset, released at 20 ns; held in the reference run
VRST rst_s 0 pwl(0 0 19.5n 0 20.5n {vdd*(1-refrun)})
RRST rst_s rst_n 50
* symbol clock, 20 MHz, rising through vdd/2 at multiples of 50 ns
VCLK clk_s 0 pulse(0 {vdd} 49.5n 1n 1n 24n 50n)
RCLK clk_s sclk 50
* data, launched on SCLK falling edges (325 + 50 k ns); all three bits of a
* rail alike (codes 7 and 0)
VDI di_s 0 pwl(0 0 324.5n 0 325.5n {vdd} 374.5n {vdd} 375.5n 0 474.5n 0 475.5n {vdd}
+ 524.5n {vdd} 525.5n 0 574.5n 0 575.5n {vdd} 674.5n {vdd} 675.5n 0)
VDQ dq_s 0 pwl(0 0 324.5n 0 325.5n {vdd} 424.5n {vdd} 425.5n 0 574.5n 0 575.5n {vdd}
+ 624.5n {vdd} 625.5n 0 674.5n 0 675.5n {vdd} 724.5n {vdd} 725.5n 0)
RDI2 di_s di2 50
RDI1 di_s di1 50
RDI0 di_s di0 50
RDQ2 dq_s dq2 50
RDQ1 dq_s dq1 50
RDQ0 dq_s dq0 50

.control
save time v(load) v(lo_ref) v(sclk) v(en) v(vdd) i(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6) v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
tran 2p 1265n 0 10p
write tx.raw time v(load) v(lo_ref) v(sclk) v(en) v(vdd) i(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6) v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
alterparam refrun=1
reset
save time v(load) v(lo_ref)
tran 2p 90n 0 10p
write tx_ref.raw time v(load) v(lo_ref)
.endc
.end
