* calquad bias generator
.subckt bias VDD VSS EN NBIAS NCAS

* enable buffer
XMI1P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P ENP ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N ENP ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* beta multiplier, 1:4
* W/L=1 at 10 uA for about 0.3 V of overdrive, L=2 for a square law and little clm
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four separate instances so the 1:4 ratio matches
XMN2a PG NG NS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2b PG NG NS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2c PG NG NS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2d PG NG NS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 12 kohm for Ib of 10 uA at tt
XRS NS VSS VSS sky130_fd_pr__res_high_po w=1 l=36
* the mirror is lvt because a pfet_01v8 at L=1 needs about 1.3 V of Vsg
XMP1 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 NGA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the switch opens in sleep so that the lvt XMP2 holds no Vds
XMSW2 NG ENB NGA VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vgs/r reference, Iref = Vgs(XM1)/R2
* W/L=5 at about 20 uA (2 uA/sq, moderate inversion), as a denser one runs out of headroom at 1.62 V cold
XM1 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 8 kohm for Iref of 78 uA at tt
XR2 X VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5
* native follower closes the loop with Vgs near 0, so XMPY stays saturated at 1.62 V
XMF FD Y X VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* wide for a drop under 20 mV, and open in sleep so XMF and XMPD hold no Vds
XMSWF PC ENP FD VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* about 0.85 kohm puts PC 67 mV under PO, which leaves Vsd for the mirror devices
* and keeps XMF saturated
XRK PO PC VSS sky130_fd_pr__res_high_po w=1 l=2
* reference diode, wide for Vsg at 1.62 V cold, L=1 for mirror accuracy
XMPD AD PO VDD VDD sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
* self-biased cascode, so the leg copies do not move with VDD
* wide and short for a low Vsg and a small load on PC
XMKD PO PC AD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=1 ad=58 as=58 pd=400.58 ps=400.58
* Iref/4 feeds XM1 from the reference itself, so its density does not follow Ib
XMPY YA PO VDD VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Ib/16 primes the loop at start, and L=4 keeps it too small to move Vgs hot
XMPYB YA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSWY Y ENB YA VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 0.5 pF, the dominant pole of the vgs/r loop, which rings without it
XCY Y VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* nbias leg, Iref less 1.5 Ib and at least 50 uA
XMPAB AB PO VDD VDD sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMKB LB PC AB VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=1 ad=58 as=58 pd=400.58 ps=400.58
* W=10 for a drop under 0.1 V at 1.62 V cold
XMSWB NBIAS ENB LB VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1.5 x MN1, a share of Ib that lowers the fast corner and lifts the cold ones
XMQB NBIAS NG VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* replica cascode and source, each a fifth of the unit cell, so Iu is 5 x the leg
XMCB NBIAS NCAS NBS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB NBS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ncas leg, Iref + Ib/1.6 into a diode replica cascode on RC
XMPAC AC PO VDD VDD sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMKC LC PC AC VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=1 ad=58 as=58 pd=400.58 ps=400.58
* W=2.5 against MP1's 4 adds a share that grows hot, so I*RC holds with RC low at ff_hot
XMPNC LC PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSWC NCAS ENB LC VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCC NCAS NCAS NCS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 3 kohm for a unit source drain of about 0.27 V
XRC NCS VSS VSS sky130_fd_pr__res_high_po w=1 l=8.5

* start-up, S is high while NG is low and XMINJ pulls PG down
* weak pull-up of 1-2 uA, off in sleep
XMS1 S ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strong against XMS1 once NG is up, so XMINJ is fully off
XMS2 S NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINJ PG S VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a second injector pulls PO down, because the Ib/16 prime alone takes over 100 ns
* to bring the vgs/r loop up at 1.62 V, -20 C
XMINJ2 PO S VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sleep clamps
* W=2 on NBIAS and NCAS to discharge the tail gates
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
