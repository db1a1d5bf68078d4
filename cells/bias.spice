* bias -- Calquad bias: beta multiplier, Vgs/R reference less a 1/(mu R^2)
*         share, PMOS-cascoded legs for NBIAS and NCAS, start-up injector
*         and power-down.
*
* Ports: VDD VSS EN NBIAS NCAS
*   EN     1.8 V CMOS, high = active. Low: PMOS gates (PG, PO, PC) to VDD;
*          NG, X, Y, NBIAS, NCAS and the start-up node to VSS; no static path.
*   NBIAS  gate of the 14 unit tail sources (2 x W=20 L=0.5 each, ~2.5 pF).
*   NCAS   gate of the 14 unit cascodes (W=20 L=0.15 each, ~1 pF).
*
* How it works
*   1. Beta multiplier (MN1, MN2a-d = 1:4, RS, PMOS mirror MP1/MP2), strong
*      inversion: Ib = 2(1-1/sqrt4)^2/(beta1 RS^2), about 10 uA at tt, goes
*      as 1/(mu RS^2) (0.6x at ss_cold, 1.7x at ff_hot). Started by XMINJ.
*   2. Vgs/R reference: XM1 (lvt, W/L=5 at ~20 uA) senses X; the native
*      follower XMF closes the loop so X = Vgs(XM1); Iref = X/R2 flows
*      through XMPD. XMPY feeds XM1 a quarter of Iref; XMPYB adds Ib/16 only
*      to prime the loop at start.
*   3. PMOS mirror with a self-biased cascode (XMKD/XMKB/XMKC, gate PC = PO
*      less Iref*RK): the legs copy Iref 1:1 whatever the leg voltage, so the
*      copy does not move with VDD (without it the copy was +9 % at ff_hot,
*      -7 % at ss_cold).
*   4. NBIAS leg = Iref - Iq, Iq = 1.5 Ib (XMQB). The sum keeps 7 Iu inside
*      1.8-2.3 mA: X/R2 alone is 1.02x at ff_hot and 0.85x at ss_cold...
*      ss_hot (R +16 %); the -Ib share pulls ff_hot (Ib 1.7x) down and lifts
*      the cold corners (Ib 0.6x). What remains is ss_hot at 0.83x of tt:
*      no MOS voltage tracks the poly resistor's +16 % there, so tt is set
*      high (2.26 mA) to centre the window: worst corners 1.87 and 2.26.
*   5. NBIAS: replica of the unit source (XMB, W=8 L=0.5 = unit/5) held at
*      the unit's Vds by a replica cascode (XMCB, W=4 L=0.15 = unit/5) at
*      NCAS, so Iu = 5 x I(NBIAS leg) by geometry.
*   6. NCAS leg = Iref + Ib/4 (XMPNC) into the diode replica cascode XMCC
*      on RC: unit source drain = I*RC. Iref*RC goes as Vgs(XM1) (+4 % at
*      ss_cold, -3 % hot); the small Ib share (grows hot) flattens it to
*      0.26-0.28 V at the four CI corners with the tail drains at the quad's
*      common source (0.6 V); 0.30-0.37 V with the drains at VDD (bench:
*      the L=0.15 cascode's DIBL lifts its source by ~50 mV).
*
* Main figures (schematic, bench/blocks/bias_tb.sp; see the datasheet):
*   7 Iu = 2.26 mA tt, 2.26 ss_cold, 1.87 ss_hot, 2.17 ff_hot,
*   2.03 ff/high R/-20 C/1.62 V (op, drains at VDD).
*   tt: Iref 78.5 uA, legs 64 uA (NBIAS) and 87 uA (NCAS), bias supply
*   0.29 mA (0.52 mW).
*
* Reference current probe: @m.<inst>.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
* Start-up probe:          @m.<inst>.xminj.msky130_fd_pr__nfet_01v8[id]
* lvt devices see no Vds in sleep: their drains float to their sources
* behind the series switches XMSW2, XMSWY, XMSWB, XMSWC, XMSWF (open).
.subckt bias VDD VSS EN NBIAS NCAS
* ---- enable buffer: ENB = not EN, ENP = EN (buffered); minimum devices
XMI1P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P ENP ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N ENP ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- beta multiplier, 1:4, strong inversion (W/L=1 at 10 uA: Vov ~0.3 V)
* L=2 for a square law and little CLM; four separate MN2 instances for matching
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2a PG NG NS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2b PG NG NS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2c PG NG NS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2d PG NG NS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RS about 12 kohm: sets Ib ~10 uA at tt
XRS NS VSS VSS sky130_fd_pr__res_high_po w=1 l=36
* PMOS mirror: lvt for headroom at 1.62 V (regular pfet L=1 needs Vsg ~1.3 V)
XMP1 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 NGA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* series enable switch: opens in sleep so lvt XMP2 has no Vds
XMSW2 NG ENB NGA VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- Vgs/R reference
* XM1 lvt W=10 L=2 at ~20 uA (2 uA/sq, moderate inversion): Vgs ~0.63 V,
* +4 % at ss_cold, -3 % hot. Lower densities (W=50, 200) flattened ss_cold
* but left ff_hot high; higher (W=5) ran out of headroom at ss_cold.
XM1 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* R2 about 8 kohm: Iref = X/R2 = 78.5 uA at tt
XR2 X VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5
* native follower: Vgs ~0 so Y ~ X and XMPY keeps Vds at 1.62 V
XMF FD Y X VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* series switch, wide (drop < 20 mV); opens in sleep so XMF and XMPD have no Vds
XMSWF PC ENP FD VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* RK ~0.85 kohm: PC = PO - 67 mV; with the wide cascodes (Vsg 0.1 V under
* the mirror's) the mirror devices sit at Vsd ~0.17 V, over Vdsat (0.11 V),
* and PC stays 0.16 V over X at ss_cold (XMF saturated)
XRK PO PC VSS sky130_fd_pr__res_high_po w=1 l=2
* reference diode (through its cascode): lvt, wide (Vsg 0.75 V at ss_cold),
* L=1 for mirror accuracy
XMPD AD PO VDD VDD sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
* cascodes: lvt W=200 L=0.35, low Vsg (little headroom used), short L (small PC load)
XMKD PO PC AD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=1 ad=58 as=58 pd=400.58 ps=400.58
* XM1 feed: Iref/4 (self-referenced, keeps XM1 near 2 uA/sq) plus Ib/16
* (L=4: primes the loop at start, small enough not to move Vgs at ff_hot)
XMPY YA PO VDD VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMPYB YA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSWY Y ENB YA VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CY ~0.5 pF MIM: dominant pole at Y. Without it the Vgs/R loop rang at tt
* (Y 0.59 V pk-pk, 9 % tail ripple) once the cascoded mirror was added
XCY Y VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* ---- NBIAS leg: Iref in (1:1 cascoded copy), 1.5 Ib out: ~64 uA at tt,
* >= 53 uA at every corner (Iu = 5 x leg)
XMPAB AB PO VDD VDD sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMKB LB PC AB VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=1 ad=58 as=58 pd=400.58 ps=400.58
* switch W=10: drop < 0.1 V at ss_cold (W=4 dropped 0.4 V there)
XMSWB NBIAS ENB LB VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* XMQB = 1.5 x MN1: takes ~0.2 of the leg (fitted over the five corners)
XMQB NBIAS NG VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* replica cascode (unit/5) and replica source (unit/5, same L=0.5, same device)
XMCB NBIAS NCAS NBS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB NBS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- NCAS leg: Iref (cascoded copy) + Ib/1.6 (XMPNC); diode replica cascode on RC
XMPAC AC PO VDD VDD sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMKC LC PC AC VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=1 ad=58 as=58 pd=400.58 ps=400.58
* XMPNC: W=2.5 copy of MP1 (W=4): adds ~6.5 uA that grows hot, so the
* source drain I*RC does not sag at ff_hot (RC low) nor rise at ss_cold
XMPNC LC PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSWC NCAS ENB LC VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCC NCAS NCAS NCS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RC about 3 kohm: unit source Vds = I*RC, 0.26-0.28 V (tail drains at 0.6 V)
XRC NCS VSS VSS sky130_fd_pr__res_high_po w=1 l=8.5
* ---- start-up: S high while NG is low; XMINJ pulls PG down until NG rises
* XMS1 weak pull-up (~1-2 uA), off in sleep (gate ENB)
XMS1 S ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XMS2 strong against XMS1 once NG ~0.85 V: S < 10 mV, XMINJ off (pA)
XMS2 S NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINJ PG S VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- sleep clamps (minimum size; NBIAS/NCAS ones W=2 to discharge the gates)
XMSP1 PG ENP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP2 PO ENP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP3 PC ENP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN1 NG ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN2 X ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN6 Y ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN3 NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN4 NCAS ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN5 S ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bias
