* The cells of bench drop
* a bias cell first, whose NBIAS device is no current source of the core
.subckt bias VDD VSS NBIAS
X0 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
.ends bias
* core, extracted by Magic
.subckt core VDD VSS D NBIAS NCAS OUT
X1 S1 NBIAS__label2xt0 VSS__label1xt1 VSS__label1xt1 sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
X2 S3 NBIAS S2 VSS__label1xt2 sky130_fd_pr__nfet_01v8
+ ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
X3 VSS__label1xt0 VSS__label1xt0 VSS__label1xt0 VSS__label1xt0 sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.36 as=0 ps=0 w=10 l=0.5
X4 S1 NCAS OUT VSS__label1xt1 sky130_fd_pr__nfet_01v8 ad=3.55 pd=10.71 as=5.35 ps=21.07 w=10 l=0.15
X5 DN D VSS__label1xt3 VSS__label1xt3 sky130_fd_pr__nfet_01v8 ad=0.1491 pd=1.13 as=0.1491 ps=1.13 w=0.42 l=0.15
X6 DN D VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2562 pd=1.45 as=0.2562 ps=1.45 w=0.84 l=0.25
X7 OUT DN VSS VSS__label1xt3 sky130_fd_pr__nfet_01v8 ad=0.2982 pd=1.55 as=0.4494 ps=2.75 w=0.84 l=0.15
Rw0 VSS VSS__label1xn0 0.5
Rw1 VSS__label1xn0 VSS__label1xt1 1.0
Rw2 VSS__label1xn0 VSS__label1xt2 0.6
Rw3 VSS__label1xn0 VSS__label1xt3 0.2
Rw4 VSS__label1xn0 VSS__label1xt0 0.1
Rw5 NBIAS NBIAS__label2xt0 20
Cw0 OUT VSS__label1xn0 1.5e-15
.ends core
