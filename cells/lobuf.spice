* calquad lo buffer, one phase
.subckt lobuf VDD VSS EN INP INN OUTP OUTN

* every pfet is L=0.18 because at L=0.15 a pfet_01v8 leaks about 44 nA/um off at ff_hot
* wide devices are separate nf=1 fingers because ngspice bins on the total W but
* evaluates at W/nf, and an nfet W=6 nf=2 gets a negative u0 at ff_hot

* enable inverter
XMNEB enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPEB enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* side p, inp to outp
* 0.4 pF is 163 ohm at 2.44 GHz, small against S1's input, and sets the bias wake with RF
XCCp INP xp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 47 kohm biases xp at S1's trip point, with the high-pass corner at 100-150 MHz
XRFp ap xp VSS sky130_fd_pr__res_high_po w=0.35 l=50
* sleep clamp to VSS, 1 um to settle the 0.4 pF within a few ns
XMCNp xp enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* off dummy of side n's clamp, so both inputs see the same load
XMCPp xp VDD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* s1 is an lvt inverter because a standard-vt one sits near subthreshold at 1.62 V and -20 C
* 9/0.35 against 3/0.15 keeps the trip point near VDD/2 and a gain of 4 into S2 at ss_cold
XMN1p gp xp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP1p hp xp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=9 L=0.35 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* enable switches between S1's drains and its output, so no lvt device holds Vds in sleep
* about 1.3 x S1's drive, so they cost little gain
XMFp ap EN gp VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHp ap enb hp VDD sky130_fd_pr__pfet_01v8 W=8 L=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* s2, small to keep S1's load low, with a P:N of 4.3 that holds its trip point at S1's bias point
XMN2p bp ap VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2p bp ap VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=0.18 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
* s3, fan-out about 2 into S4 and the cross-coupled pair, P:N of 3.4 for the slow pfet at ss_cold
XMN3p cp bp VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMP3pa cp bp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.18 nf=1 ad=0.87 as=1.74 pd=6.29 ps=12.58
XMP3pb cp bp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.18 nf=1 ad=0.87 as=1.74 pd=6.29 ps=12.58
* s4, 20 um pfet for a 20-80 % rise under 90 ps into 80 fF at ss
* the 6 um nfet is weaker on purpose, so the fall lags the rise and OUTP and OUTN cross above VDD/2
XMN4pa OUTP cp VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58
XMN4pb OUTP cp VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58
XMP4pa OUTP cp VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.18 nf=1 ad=0.725 as=1.087 pd=5.29 ps=7.935
XMP4pb OUTP cp VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.18 nf=1 ad=0.725 as=1.087 pd=5.29 ps=7.935
XMP4pc OUTP cp VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.18 nf=1 ad=0.725 as=1.087 pd=5.29 ps=7.935
XMP4pd OUTP cp VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.18 nf=1 ad=0.725 as=1.087 pd=5.29 ps=7.935

* side n, inn to outn, same sizes
XCCn INN xn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRFn an xn VSS sky130_fd_pr__res_high_po w=0.35 l=50
* off dummy of side p's clamp
XMCNn xn VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sleep clamp to VDD
XMCPn xn EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1n gn xn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP1n hn xn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=9 L=0.35 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMFn an EN gn VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHn an enb hn VDD sky130_fd_pr__pfet_01v8 W=8 L=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2n bn an VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2n bn an VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=0.18 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMN3n cn bn VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMP3na cn bn VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.18 nf=1 ad=0.87 as=1.74 pd=6.29 ps=12.58
XMP3nb cn bn VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.18 nf=1 ad=0.87 as=1.74 pd=6.29 ps=12.58
XMN4na OUTN cn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58
XMN4nb OUTN cn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58
XMP4na OUTN cn VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.18 nf=1 ad=0.725 as=1.087 pd=5.29 ps=7.935
XMP4nb OUTN cn VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.18 nf=1 ad=0.725 as=1.087 pd=5.29 ps=7.935
XMP4nc OUTN cn VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.18 nf=1 ad=0.725 as=1.087 pd=5.29 ps=7.935
XMP4nd OUTN cn VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.18 nf=1 ad=0.725 as=1.087 pd=5.29 ps=7.935

* cross-coupled pair on cp and cn
* about a quarter of S3, enough to keep the sides complementary against S1/S2 mismatch
* and to hold the parked state in sleep
XMNXA cn cp VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMPXA cn cp VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNXB cp cn VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMPXB cp cn VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* lo activity detector
* with no LO both S1s rest at their own trip point, not S2's, so both sides could give the
* same output. The detector releases the push below only when the LO is absent
* low-threshold inverter on an (trip about 0.5-0.6 V), so dtn pulses high every LO cycle
* and XMHD empties r. It is small because a larger one cuts the duty cycle at ss_cold
XMDNn dtn an VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDPn dtn an VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dummy on ap so both S1 outputs carry the same load, dtp drives nothing
XMDNp dtp ap VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDPp dtp ap VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHD r dtn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* r pull-up of 0.42/20 um, so r rises 10-40 ns after the last LO cycle, later than a wake
* takes to start the chain
* the L=20 is two L=10 devices because a single L=20 pfet_01v8 has no valid model at ss
XMPU1 rpu enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU2 rpv VSS rpu VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU3 r VSS rpv VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* r is reset in sleep, so every wake starts with the push off
XMRS r enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* le = EN and r, leb = not le
XMR1N rb r VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1P rb r VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLE1 lem enb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLE2 le rb lem VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLE3 le enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLE4 le rb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLBN leb le VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLBP leb le VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* both outputs can sit low for 10-25 ns after the LO stops, until r has risen and the push acts

* rest push, p side
* 188 kohm from VDD lowers ap about 200 mV, past the worst S1/S2 offset, so OUTP rests high
* four segments so the switch sees one segment's capacitance
XMSP sp leb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRSp1 sp rsp1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRSp2 rsp1 rsp2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRSp3 rsp2 rsp3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRSp4 rsp3 xp VSS sky130_fd_pr__res_high_po w=0.35 l=50

* rest push, n side
* 376 kohm to VSS raises an 100-120 mV for ff_hot, where S2 trips above S1's rest, so OUTN rests low
* half the p-side push, so the far side starts nearer its trip point when the LO returns
XMSN sn le VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSn1 xn rsn1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSn2 rsn1 rsn2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSn3 rsn2 rsn3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSn4 rsn3 sn VSS sky130_fd_pr__res_high_po w=0.35 l=100
.ends lobuf
