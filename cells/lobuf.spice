* lobuf: limiting LO buffer for one phase (I or Q) of Calquad, SKY130, 1.8 V
*
* Ports: VDD VSS EN INP INN OUTP OUTN
*   INP/INN  2.44 GHz sines, 0.4 V peak open circuit behind 50 ohm each, AC-coupled here
*   OUTP/OUTN rail-to-rail LO into one quad LO line each: two quad switches (each two
*            nfet_01v8_lvt W=12 L=0.15 halves) and 20 fF of wire, 58 fF measured
*            (rail_tb); the block bench loads exactly that. OUTP is in phase with INP
*   EN       high = active; low = sleep: inputs clamped, first stage tri-stated,
*            OUTP parked high and OUTN parked low, no static current
*   Rest state (EN high, LO absent or stopped): OUTP high, OUTN low, at every corner
*            (the same state as the sleep parking), so one side of the quad always conducts
*
* Per side: MIM coupling cap -> self-biased lvt inverter (S1, res_high_po feedback)
* -> three tapered inverters (S2, S3, S4). Weak cross-coupled inverters between
* the two S3 outputs keep the sides complementary. 4 inversions, so OUTP follows INP.
* Rest-state circuit (second pass): an LO activity detector on S1's N-side output holds
* node r low while the LO runs; with no LO, r rises and a small push current (only then)
* moves S1's outputs apart, ap below and an above S2's trip point.
*
* Main figures (block bench bench/blocks/lobuf_tb.sp, schematic, transistor level, into
* the real quad load: 4 x W=12 lvt gates and 20 fF a line):
*                 tt      ss_hot  ss_cold ff_hot
*   rise/fall ps  41/34   52/44   53/38   36/33    (20-80 % at the quad gates; target <= 90)
*   high level V  1.792   1.611   1.606   1.975    (target >= VDD - 0.1)
*   crossing V    1.19    1.19    1.10    1.33     (target >= VDD/2)
*   duty %        50.0    50.0    50.0    50.0     (OUTP > OUTN)
*   power mW      3.30    2.46    2.32    4.69     (target <= 4.5 at tt)
*   wake ns       16      30      27      12       (swing within 1 dB after EN; target <= 80)
*   sleep uA      -       -       -       0.014    (EN low, LO at rest; target <= 0.75)
*   rest V        1.80/0  1.62/0  1.62/0  1.98/0   (OUTP/OUTN, EN high, LO at rest, EN + 200 ns)
*   Into the lighter 4 x W=7 + 20 fF load of the plan's first switch size (the second
*   pass's own runs): edges 32/28 (tt) to 42/36 ps (ss_hot), power 2.99 mW at tt,
*   ss_cold with 0.3 V peak input: crossing 0.92 V, duty 50.1 %, rest OK;
*   tt mismatch seeds 1-3: duty 49.8-50.5 %, crossing 1.16-1.23 V, rest OUTP high in each
*
* Device choices:
* - PMOS are pfet_01v8 at L = 0.18, not 0.15: at ff_hot an L = 0.15 pfet_01v8 leaks
*   about 44 nA/um against 0.14 nA/um at 0.18 (about 50 um of PMOS is off in sleep).
* - Only S1 is lvt: a standard-Vt inverter self-biased at 1.62 V, -20 C sits almost in
*   subthreshold (2 uA, gain 0.5 at 2.44 GHz); the lvt pair draws 68-410 uA a side and has
*   a small-signal gain of 3.5-4.9 into S2 at 2.44 GHz over the corners. S1's enable switches sit between its drains and
*   its output, so in sleep every lvt device has Vds = 0 (the standard-Vt switch holds VDD).
* - Wide devices are drawn as separate nf=1 fingers: ngspice picks the model bin from the
*   total W but evaluates at W/nf, and nfet W=6 nf=2 (bin 5-7 um) gets u0 < 0 at ff_hot.
*   Fingers' ad/as/pd/ps are the shared-diffusion totals split evenly (0.29 um strips).
* - Sleep parking: INP side clamped to VSS, INN side to VDD (each input also carries the
*   other clamp as an off dummy, so both inputs see the same load).
* - Why the rest state needs its own circuit: with no LO both S1s self-bias at their trip
*   point, which differs from S2's trip point by the lvt/standard-Vt tracking (S1 rest minus
*   S2 trip: +38 mV tt, +90 ss_cold, +49 ss_hot, -39 ff_hot), so both sides give the same
*   output (both low at tt/ss, both high at ff) and the cross-coupled pair cannot overrule S3.
*   A DC latch from the S3 outputs back into xp/xn (tried first) holds the state but is
*   hysteretic: its 150-200 mV shift of S1's output also stops the chain at ss_cold with a
*   0.3 V LO. A static offset of the needed size (>= 130 mV at S1's output) would move the
*   duty cycle by several % (in a trial, a 116 mV offset moved the single-ended duty 7 %).
*   Hence the push exists only when the detector sees no LO, and costs nothing at 2.44 GHz.
*   Left open: for 10-25 ns after the LO stops (or after EN rises with no LO) both outputs
*   can sit low until r has risen and the push has acted.

.subckt lobuf VDD VSS EN INP INN OUTP OUTN

* enable inverter (EN comes from outside; enb drives clamps and S1's PMOS switches, about 30 fF)
XMNEB enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPEB enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---------------------------------------------------------------- side P (INP -> OUTP)
* coupling cap 14 x 14 um = 0.40 pF: 163 ohm at 2.44 GHz, 25x S1's gate load, so about 0.37 V
* peak reaches xp; with the 47 kohm feedback it sets the bias wake-up (tau about 20 ns open loop)
XCCp INP xp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* feedback 50 um / 0.35 um = 47 kohm: biases xp at S1's trip point; its Miller-reduced input
* resistance (several kohm) puts the high-pass corner at 100-150 MHz (ac run)
XRFp ap xp VSS sky130_fd_pr__res_high_po w=0.35 l=50
* sleep clamp of xp to VSS (1 um: settles the 0.4 pF within a few ns); off PMOS dummy = N side's clamp
XMCNp xp enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCPp xp VDD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* S1: self-biased lvt inverter, trip point 0.49-0.52 VDD at every corner (P:N = 9/0.35 : 3/0.15);
* class A, 220 uA at tt (68 uA ss_cold, 410 uA ff_hot); sized for a gain >= 4 at 2.44 GHz into
* S2 at ss_cold, the only corner where the 0.4 V input alone does not switch the chain
XMN1p gp xp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP1p hp xp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=9 L=0.35 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* S1 enable switches (standard Vt, about 1.3x S1's drive so they cost little gain)
XMFp ap EN gp VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHp ap enb hp VDD sky130_fd_pr__pfet_01v8 W=8 L=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* S2: first limiting stage; P:N = 4.3 keeps its trip point near S1's bias point (0.44-0.5 VDD)
* across corners (a lower ratio cut the single-ended duty and the crossing at ss_cold);
* small (8 um of gate), to keep S1's load low
XMN2p bp ap VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2p bp ap VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=0.18 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
* S3: pre-driver, fan-out about 2 into S4 plus the cross-coupled pair; P:N = 3.4 (ss_cold PMOS
* gives 86 uA/um against the NMOS's 386 uA/um)
XMN3p cp bp VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMP3pa cp bp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.18 nf=1 ad=0.87 as=1.74 pd=6.29 ps=12.58
XMP3pb cp bp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.18 nf=1 ad=0.87 as=1.74 pd=6.29 ps=12.58
* S4: line driver into 80 fF; 20 um PMOS gives a 42 ps 20-80 % rise at ss (1.7 mA into 80 fF
* plus 25 fF of own drain); NMOS 6 um, deliberately weaker than the PMOS so the falling
* edge lags the rising one and OUTP/OUTN cross above VDD/2
XMN4pa OUTP cp VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58
XMN4pb OUTP cp VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58
XMP4pa OUTP cp VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.18 nf=1 ad=0.725 as=1.087 pd=5.29 ps=7.935
XMP4pb OUTP cp VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.18 nf=1 ad=0.725 as=1.087 pd=5.29 ps=7.935
XMP4pc OUTP cp VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.18 nf=1 ad=0.725 as=1.087 pd=5.29 ps=7.935
XMP4pd OUTP cp VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.18 nf=1 ad=0.725 as=1.087 pd=5.29 ps=7.935

* ---------------------------------------------------------------- side N (INN -> OUTN), same sizes
XCCn INN xn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRFn an xn VSS sky130_fd_pr__res_high_po w=0.35 l=50
* sleep clamp of xn to VDD (2 um PMOS); off NMOS dummy = P side's clamp
XMCNn xn VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

* ---------------------------------------------------------------- cross-coupled pair on cp/cn
* weak (about 1/4 of S3): pulls the two sides' edges together so the outputs stay complementary
* and the differential duty cycle stays at 50 % against S1/S2 mismatch; in sleep it holds the
* parked state that the clamps set (cp low, cn high)
XMNXA cn cp VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMPXA cn cp VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNXB cp cn VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMPXB cp cn VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58


* ---------------------------------------------------------------- LO activity detector
* low-threshold inverter on an (NMOS 1 um : PMOS 0.42 um, trip about 0.5-0.6 V): with the LO
* running an swings below it every cycle (0.26-1.45 V at ss_cold with 0.3 V peak input, even
* with the push still on), so dtn pulses high and XMHD empties r; at rest an sits at
* 0.81-1.05 V and dtn stays below 0.1 V. Small (2.5 fF on S1's output): a 2 um detector cut
* the single-ended duty at ss_cold, 0.3 V input, from 53 to 50.5 %. An identical dummy on ap
* keeps the two S1 outputs equally loaded; its output drives nothing.
XMDNn dtn an VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDPn dtn an VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDNp dtp ap VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDPp dtp ap VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHD r dtn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* r's pull-up: 0.42/20 um PMOS (two L = 10 in series: a single L = 20 pfet_01v8 has no valid
* model at ss, Pclm < 0), gated by enb; r crosses rb's threshold 10-40 ns after the last LO
* cycle, slow enough that it stays low through the 15-30 ns a wake with the LO takes to
* start the chain
XMPU1 rpu enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU2 rpv VSS rpu VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU3 r VSS rpv VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* r reset low in sleep, so every wake starts with the push off
XMRS r enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* le = EN and r (NOR of enb and rb), leb = not le: minimum gates
XMR1N rb r VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1P rb r VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLE1 lem enb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLE2 le rb lem VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLE3 le enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLE4 le rb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLBN leb le VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLBP leb le VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---------------------------------------------------------------- rest push (only with no LO)
* P side: 188 kohm from VDD into xp (4 x 50 um, segments so the switch sees one segment's
* cap). Through RF it lowers ap by about 200 mV (4.3 uA x 47 kohm at ss_cold), against the
* worst S1/S2 offset of +90 mV: ap rests 99-263 mV below S2's trip -> OUTP high
XMSP sp leb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRSp1 sp rsp1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRSp2 rsp1 rsp2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRSp3 rsp2 rsp3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRSp4 rsp3 xp VSS sky130_fd_pr__res_high_po w=0.35 l=50
* N side: 376 kohm from xn to VSS (4 x 100 um): raises an by about 100-120 mV; needed only
* where S2's trip lies above S1's rest (ff_hot, -39 mV): an rests 65-190 mV above S2's trip
* -> OUTN low. Half the P-side push, so the side that rests far from its trip point is
* less offset when the LO restarts
XMSN sn le VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSn1 xn rsn1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSn2 rsn1 rsn2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSn3 rsn2 rsn3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSn4 rsn3 sn VSS sky130_fd_pr__res_high_po w=0.35 l=100

.ends lobuf
