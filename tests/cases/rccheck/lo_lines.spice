* LO lines of the core as Magic writes them with extresist, four quad gates on each
.subckt core VDD VSS LOI_P LOI_N LOQ_P LOQ_N OUTP OUTN
XT1 TL NCAS S1 VSS sky130_fd_pr__nfet_01v8 ad=3.55 pd=10.71 as=5.35 ps=21.07 w=10 l=0.15
R1 VSS VSS.n0 0.5

* LOI_P: 100 ohm to a tap, 1 kohm from it to each gate
X1 OUTP LOI_P.t0 TL VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26 ps=12.71 w=12 l=0.15
X2 TL LOI_P.t1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26 ps=12.71 w=12 l=0.15
X3 OUTN LOI_P.t2 TR VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26
+ ps=12.71 w=12 l=0.15
X4 TR LOI_P.t3 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26 ps=12.71 w=12 l=0.15
R10 LOI_P LOI_P.n0 100
R11 LOI_P.n0 LOI_P.t0 1k
R12 LOI_P.n0 LOI_P.t1 1000
R13 LOI_P.n0 LOI_P.t2 1000
R14 LOI_P.n0 LOI_P.t3 1e3
C10 LOI_P VSS 5f
C11 LOI_P.n0 VSS 2f
C12 LOI_P.n0 LOI_N.n1 1f

* LOI_N: two 200 ohm arms, each gate contacted from both through 2 kohm
X5 OUTN LOI_N.t0 TL VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26 ps=12.71 w=12 l=0.15
X6 TL LOI_N.t1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26 ps=12.71 w=12 l=0.15
X7 OUTP LOI_N.t2 TR VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26 ps=12.71 w=12 l=0.15
X8 TR LOI_N.t3 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26 ps=12.71 w=12 l=0.15
R20 LOI_N LOI_N.n0 200
R21 LOI_N LOI_N.n1 200
R22 LOI_N.n0 LOI_N.t0 2k
R23 LOI_N.n1 LOI_N.t0 2k
R24 LOI_N.n0 LOI_N.t1 2k
R25 LOI_N.n1 LOI_N.t1 2k
R26 LOI_N.n0 LOI_N.t2 2k
R27 LOI_N.n1 LOI_N.t2 2k
R28 LOI_N.n0 LOI_N.t3 2k
R29 LOI_N.n1 LOI_N.t3 2k
C20 LOI_N.n0 VSS 1.5f
C21 LOI_N.n1 VSS 0.5f

* LOQ_P: as LOI_P, with a capacitor inside the line
X9 OUTP LOQ_P.t0 TL VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26 ps=12.71 w=12 l=0.15
X10 TL LOQ_P.t1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26 ps=12.71 w=12 l=0.15
X11 OUTN LOQ_P.t2 TR VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26 ps=12.71 w=12 l=0.15
X12 TR LOQ_P.t3 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26 ps=12.71 w=12 l=0.15
R30 LOQ_P LOQ_P.n0 100
R31 LOQ_P.n0 LOQ_P.t0 1k
R32 LOQ_P.n0 LOQ_P.t1 1k
R33 LOQ_P.n0 LOQ_P.t2 1k
R34 LOQ_P.n0 LOQ_P.t3 1k
C30 LOQ_P.n0 VSS 3f
C31 LOQ_P.n0 LOQ_P.t0 5f

* LOQ_N: as LOI_P, one gate 30 ohm further
X13 OUTN LOQ_N.t0 TL VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26 ps=12.71 w=12 l=0.15
X14 TL LOQ_N.t1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26 ps=12.71 w=12 l=0.15
X15 OUTP LOQ_N.t2 TR VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26 ps=12.71 w=12 l=0.15
X16 TR LOQ_N.t3 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26 ps=12.71 w=12 l=0.15
R40 LOQ_N LOQ_N.n0 100
R41 LOQ_N.n0 LOQ_N.t0 1k
R42 LOQ_N.n0 LOQ_N.t1 1k
R43 LOQ_N.n0 LOQ_N.t2 1k
R44 LOQ_N.n0 LOQ_N.t3 1030
C40 LOQ_N.n0 VSS 3f
.ends core
