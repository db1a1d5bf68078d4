* Calquad startup bench: the bias reaches its operating point from every start
*
* The whole circuit (bias, both LO buffers, core, balun and 50 ohm) with one
* VDD source feeding the IP and the balun centre tap; the tail current of both
* rails is read at the centre tap (ammeter VCT, a 0 V current probe). The LO
* is at rest; the decoder's reset is held, so every cell sits at code 0.
* EN comes from VDD through a source d(t) and 50 ohm: EN = VDD - d(t).
* Four transients, one a start, each written to its own raw file:
*   (a) VDD ramps from 0 over 10 us with EN tied high (d = 0); from the zero
*       state; 11 us;
*   (b) VDD steady; EN low for 1 us, then high; from the sleep state; 4 us;
*   (c) VDD steady, EN high, started from the bias's operating point at
*       typical by .ic (a reference state, released at t = 0); 2 us;
*   (d) as (c), then EN low from 1 us to 2 us and high again: a re-wake after
*       an active period (the loop's own NMOS gate must be discharged in
*       sleep); 4 us.
* calquad/post.py (startup) takes each tail current over the last 200 ns of
* its run: iref_ratio = the lowest of (a), (b), (d) over (c); ripple_pct, the
* worst peak-to-peak of (a), (b), (d) over its mean; inject_pct, the larger
* start-up injector current (a device probe) over the bias reference current
* (the diode XMPD's current) at the end of (a), (b), (d); itail_ma, 7 Iu of
* one rail in (c); idd_sleep_after_ua, the supply current of (d) over the
* last 200 ns of its sleep after the active period.
* One circuit run four times (not four copies in one run): the copies' events
* forced one another's time steps, 3x slower (doc/failures.rst, X4).
.include ../cells/tail_array.spice
.include ../cells/core.spice
.include ../cells/calquad.spice
.include common/lo.sp
.include common/load.sp
.include common/decoder.sp
.param lo_amp=0

* the decoder, reset held, SCLK and data static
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

* case parameters, set by alterparam below (defaults: case (c))
* r0: VDD at t = 0 over vdd (0: the ramp of (a)); p0, p1: EN low before
* 1 us, EN low from 1 us to 2 us; icf: 1 starts the bias at its operating point
.param r0=1 p0=0 p1=0 icf=1
VDD vdd 0 pwl(0 {vdd*r0} 10u {vdd})
VEND vdd en_s pwl(0 {vdd*p0} 999.5n {vdd*p0} 1000.5n {vdd*p1} 1999.5n {vdd*p1} 2000.5n 0)
REN en_s en 50
XDUT vdd 0 en loip loin loqp loqn ci0 ci1 ci2 ci3 ci4 ci5 ci6
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 outp outn calquad

* The bias's operating point at typical (schematic) for (c) and (d); for (a)
* and (b) the zero state and the sleep state (PMOS gates at VDD, NMOS at VSS).
.ic v(xdut.xbias.ng)={0.86*icf} v(xdut.xbias.x)={0.63*icf} v(xdut.xbias.y)={0.60*icf}
+ v(xdut.nbias)={0.79*icf} v(xdut.ncas)={1.12*icf}
+ v(xdut.xbias.pg)={1.04*icf+(1-icf)*vdd*r0} v(xdut.xbias.po)={1.18*icf+(1-icf)*vdd*r0}
+ v(xdut.xbias.pc)={1.10*icf+(1-icf)*vdd*r0}

.control
* reset clears the save list, so each start names its vectors again
alterparam r0=0
alterparam icf=0
reset
save time i(vct) i(vdd) @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 11u 0 1n
let i_inj = @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id]
let i_ref = @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
write startup_a.raw time i(vct) i(vdd) i_inj i_ref
alterparam r0=1
alterparam p0=1
reset
save time i(vct) i(vdd) @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 4u 0 1n
let i_inj = @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id]
let i_ref = @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
write startup_b.raw time i(vct) i(vdd) i_inj i_ref
alterparam p0=0
alterparam icf=1
reset
save time i(vct) i(vdd) @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 2u 0 1n
let i_inj = @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id]
let i_ref = @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
write startup_c.raw time i(vct) i(vdd) i_inj i_ref
alterparam p1=1
reset
save time i(vct) i(vdd) @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 4u 0 1n
let i_inj = @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id]
let i_ref = @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
write startup_d.raw time i(vct) i(vdd) i_inj i_ref
.endc
.end
