* calquad tail cell
.subckt tail_cell VDD VSS D NBIAS NCAS TL TR

* unit source
* L=0.5 for output resistance and Vt matching, halves for a symmetric layout
XMSA S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSB S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode
* keeps the unit current from following the code-dependent common source
XMC X NCAS S VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* steering pair
* W=16 keeps the triode drop under 50 mV at the LO-top state at ff_hot
* nf=2 puts the drain in the middle stripe, halving the junction on TL and TR
* in sleep X floats up to VDD, so the regular-Vt cascode holds the supply, not the lvt pair
XML TL SL X VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMR TR SR X VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* driver
* pfets are L=0.25 because at L=0.15 they leak 57 nA/um off at ff_hot
* minimum input stage, so D loads the flip-flop by about 3 fF
XI0N DN D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0P DN D VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SL path
* always-on transmission gate matches the delay of the extra SR inverter
XTGN DT VDD DN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP DT VSS DN VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pfet W=3 over nfet W=0.84 so rises lead falls and the gates cross high
XILN SL DT VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XILP SL DT VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* SR path
XIR1N DR DN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR1P DR DN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIRN SR DR VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIRP SR DR VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends tail_cell
