* Calquad startup bench: the bias reaches its operating point from every start
*
* Four copies of the whole circuit (bias, both LO buffers, core, balun and
* 50 ohm), each with its own VDD source feeding the IP and its balun centre
* tap; the tail current of both rails is read at the centre tap (ammeters
* VCT_A..VCT_D, 0 V current probes). The LO is at rest; the decoder's reset is
* held, so every cell sits at code 0 (one decoder feeds all four copies).
*   (a) VDD ramps from 0 over 10 us with EN tied high;
*   (b) VDD steady; EN low for 1 us, then high;
*   (c) VDD steady, EN high, started from the bias's operating point by .ic
*       (a reference state, released at t = 0);
*   (d) as (c), then EN low from 1 us to 2 us and high again: a re-wake after
*       an active period (the loop's own NMOS gate must be discharged in sleep).
* At 11 us calquad/post.py (startup) takes each tail current over the last
* 200 ns: iref_ratio = the lowest of (a), (b), (d) over (c); ripple_pct, the
* worst peak-to-peak of (a), (b), (d) over its mean; inject_pct, the larger
* start-up injector current (a device probe) over the bias reference current
* (the diode XMPD's current) at the end of (a), (b), (d); itail_ma, 7 Iu of
* one rail in (c).
.include ../cells/tail_array.spice
.include ../cells/core.spice
.include ../cells/calquad.spice
.include fixtures/balun.sp
.include common/lo.sp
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

* (a) supply ramp, EN tied high
VDD_A vdd_a 0 pwl(0 0 10u {vdd})
REN_A vdd_a en_a 50
XA vdd_a 0 en_a loip loin loqp loqn ci0 ci1 ci2 ci3 ci4 ci5 ci6
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 outp_a outn_a calquad
XBAL_A outp_a outn_a vct_a load_a balun
VCT_A vdd_a vct_a 0
RLOAD_A load_a 0 50

* (b) EN low for 1 us, then high
VDD_B vdd_b 0 {vdd}
VEN_B en_bs 0 pwl(0 0 999.5n 0 1000.5n {vdd})
REN_B en_bs en_b 50
XB vdd_b 0 en_b loip loin loqp loqn ci0 ci1 ci2 ci3 ci4 ci5 ci6
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 outp_b outn_b calquad
XBAL_B outp_b outn_b vct_b load_b balun
VCT_B vdd_b vct_b 0
RLOAD_B load_b 0 50

* (c) from the bias's operating point (.ic below), EN high
VDD_C vdd_c 0 {vdd}
REN_C vdd_c en_c 50
XC vdd_c 0 en_c loip loin loqp loqn ci0 ci1 ci2 ci3 ci4 ci5 ci6
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 outp_c outn_c calquad
XBAL_C outp_c outn_c vct_c load_c balun
VCT_C vdd_c vct_c 0
RLOAD_C load_c 0 50

* (d) as (c), then 1 us of sleep and a second enable
VDD_D vdd_d 0 {vdd}
VEN_D en_ds 0 pwl(0 {vdd} 999.5n {vdd} 1000.5n 0 1999.5n 0 2000.5n {vdd})
REN_D en_ds en_d 50
XD vdd_d 0 en_d loip loin loqp loqn ci0 ci1 ci2 ci3 ci4 ci5 ci6
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 outp_d outn_d calquad
XBAL_D outp_d outn_d vct_d load_d balun
VCT_D vdd_d vct_d 0
RLOAD_D load_d 0 50

* the bias's operating point at typical (schematic), as the reference state
.ic v(xc.xbias.ng)=0.86 v(xc.xbias.pg)=1.04 v(xc.xbias.x)=0.63 v(xc.xbias.y)=0.60
+ v(xc.xbias.po)=1.18 v(xc.xbias.pc)=1.10 v(xc.nbias)=0.79 v(xc.ncas)=1.12
.ic v(xd.xbias.ng)=0.86 v(xd.xbias.pg)=1.04 v(xd.xbias.x)=0.63 v(xd.xbias.y)=0.60
+ v(xd.xbias.po)=1.18 v(xd.xbias.pc)=1.10 v(xd.nbias)=0.79 v(xd.ncas)=1.12

.control
save time i(vct_a) i(vct_b) i(vct_c) i(vct_d)
save @m.xa.xbias.xminj.msky130_fd_pr__nfet_01v8[id] @m.xb.xbias.xminj.msky130_fd_pr__nfet_01v8[id] @m.xd.xbias.xminj.msky130_fd_pr__nfet_01v8[id]
save @m.xa.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xb.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xd.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 11u 0 1n
let i_inj_a = @m.xa.xbias.xminj.msky130_fd_pr__nfet_01v8[id]
let i_inj_b = @m.xb.xbias.xminj.msky130_fd_pr__nfet_01v8[id]
let i_inj_d = @m.xd.xbias.xminj.msky130_fd_pr__nfet_01v8[id]
let i_ref_a = @m.xa.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
let i_ref_b = @m.xb.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
let i_ref_d = @m.xd.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
write startup.raw time i(vct_a) i(vct_b) i(vct_c) i(vct_d) i_inj_a i_inj_b i_inj_d i_ref_a i_ref_b i_ref_d
.endc
.end
