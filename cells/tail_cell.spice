* tail_cell -- one unit cell of the Calquad signed thermometer tail DAC.
* Ports: VDD VSS D NBIAS NCAS TL TR
*   D      thermometer bit (a flip-flop's output through 1 kohm, 100 ps
*          edges); D = 1 steers the unit current to TL, D = 0 to TR
*   NBIAS  current-source gate (bias replica: W=10 L=0.5 diode at Iu/4)
*   NCAS   cascode gate, set so the source's drain S sits near 0.28 V
*   TL TR  the quad's left and right common sources
* Figures (schematic, rail_tb): Iu = 288 uA with the bench replica;
* tt: S 0.27 V, cascode Vds 0.48 V, steering drop 32 mV (41 mV at the LO
* top); ss_cold: S 0.25 V, cascode 0.28 V, steering 28 mV; unit sigma
* 0.7-0.8 % (tt, mismatch). D input load about 3 fF. The steering gates
* cross at 0.64-0.9 VDD: the rising gate leads by 20-140 ps, so both
* switches conduct through the change and X never collapses.
* Sleep (NBIAS = NCAS = VSS, D static): TL, TR and X float up to about VDD
* through the quad, so the whole supply sits on the regular-Vt cascode and
* source and no lvt device holds a voltage; under 18 nA a rail (seven cells and
* the quad) at ff_hot.
.subckt tail_cell VDD VSS D NBIAS NCAS TL TR
* -- unit current source: W=40 L=0.5 in all (Vdsat 0.12-0.17 V at 285 uA
*    over corners; L=0.5 for output resistance and Vt matching, unit sigma
*    about 0.8 %); two separate halves for a point-symmetric layout (fixed)
XMSA S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSB S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* -- cascode: W=20 L=0.15, Vdsat 0.08-0.12 V; keeps Iu from following the
*    code-dependent common-source voltage (fixed choice)
XMC X NCAS S VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* -- steering pair, lvt, gate at VDD so it sits in triode: W=16 gives
*    <= 50 mV at 285 uA at every corner (worst: the LO-top DC state at
*    ff_hot, 49 mV, where the common source is highest); W=12 read 53 mV
*    at tt. nf=2 puts the drain in the shared middle stripe, halving the
*    junction on TL/TR (seven cells hang on each)
XML TL SL X VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMR TR SR X VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* -- driver. First stage minimum size, so D loads the flip-flop's 1 kohm
*    with about 3 fF (3 ps). Then two delay-matched paths from DN:
*      SL = inv(TG(DN))   (an always-on transmission gate stands in for
*                          the extra inverter of the other path)
*      SR = inv(inv(DN))
*    Final inverters: PMOS W=3 stronger than NMOS W=0.84, so rises lead
*    falls and the two gates cross high (make before break).
*    Every PMOS is L=0.25: pfet_01v8 at L=0.15 leaks 57 nA/um off at
*    ff_hot (1 uA a rail in sleep); at L=0.25, 5 pA/um.
XI0N DN D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0P DN D VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* transmission gate, always on (delay match for one inverter)
XTGN DT VDD DN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP DT VSS DN VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* SL final inverter into the 16 um steering gate (about 25 fF)
XILN SL DT VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XILP SL DT VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* SR path: inverter, then the same final inverter
XIR1N DR DN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR1P DR DN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIRN SR DR VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIRP SR DR VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends tail_cell
