* calquad startup testbench
.include ../cells/calquad.spice
.include common/lo.sp
.include common/load.sp
.include common/decoder.sp
.include common/trim.sp
.param lo_amp=0

* decoder inputs, reset held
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

* start cases, set by alterparam
* r0 = 0 ramps VDD from zero, p0 and p1 hold EN low before 1 us and from 1 to 2 us,
* icf = 1 starts the bias at its operating point
.param r0=1 p0=0 p1=0 icf=1
VDD vdd 0 pwl(0 {vdd*r0} 10u {vdd})
VEND vdd en_s pwl(0 {vdd*p0} 999.5n {vdd*p0} 1000.5n {vdd*p1} 1999.5n {vdd*p1} 2000.5n 0)
REN en_s en 50
XDUT vdd 0 en loip loin loqp loqn ci0 ci1 ci2 ci3 ci4 ci5 ci6
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 tri0 tri1 tri2 tri3 tri4 tri5
+ trq0 trq1 trq2 trq3 trq4 trq5 outp outn calquad

* bias operating point at tt for cases c and d, zero or sleep state for a and b
.ic v(xdut.xbias.ng)={0.86*icf} v(xdut.xbias.x)={0.63*icf} v(xdut.xbias.y)={0.60*icf}
+ v(xdut.nbias)={0.79*icf} v(xdut.ncas)={1.12*icf}
+ v(xdut.xbias.pg)={1.04*icf+(1-icf)*vdd*r0} v(xdut.xbias.po)={1.18*icf+(1-icf)*vdd*r0}
+ v(xdut.xbias.pc)={1.10*icf+(1-icf)*vdd*r0}

.control
* reset clears the save list, so each start names its vectors again
alterparam r0=0
alterparam icf=0
reset
save time v(vdd) i(vct) i(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6) @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 11u 0 1n
let i_inj = @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id]
let i_ref = @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
write startup_a.raw time v(vdd) i(vct) i(vdd) i_inj i_ref v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
alterparam r0=1
alterparam p0=1
reset
save time v(vdd) i(vct) i(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6) @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 4u 0 1n
let i_inj = @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id]
let i_ref = @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
write startup_b.raw time v(vdd) i(vct) i(vdd) i_inj i_ref v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
alterparam p0=0
alterparam icf=1
reset
save time v(vdd) i(vct) i(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6) @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 2u 0 1n
let i_inj = @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id]
let i_ref = @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
write startup_c.raw time v(vdd) i(vct) i(vdd) i_inj i_ref v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
alterparam p1=1
reset
save time v(vdd) i(vct) i(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6) @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 4u 0 1n
let i_inj = @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id]
let i_ref = @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
write startup_d.raw time v(vdd) i(vct) i(vdd) i_inj i_ref v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
rusage totalcputime
.endc
.end
