* calquad trim array: a rail's six binary trim bits on its TL and TR
* code c on C[5:0] gives a level of (2c - 64) It, It = Iu/600 at tt
.subckt trim_array VDD VSS C0 C1 C2 C3 C4 C5 NBIAS NCAS TL TR

* upper bits: 1, 2 and 4 copies of one source of 8 It from the tail's NBIAS
* copies, never wider devices: in this kit a device 8x as wide at one length
* carries 6 to 46 % more than 8 copies over the corners (narrow-width effect),
* so the carries would run backwards
* W=2 L=3.2 gives Iu/75 at tt; 6.4 um2 keeps a copy within about 3 %
XMV3 V3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMV4 V4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XMV5 V5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* lower bits: one more copy, split 8 ways by copies of a unit in common gate,
* 1, 2 and 4 of them to bits 0, 1 and 2 and one to CR, so these bits are
* copies too and code 32 is level 0; 63 copies of one unit would add 126
* devices to every whole-circuit run (60 % longer, measured on the schematic
* core bench)
* lvt on NBIAS, so the split units stay saturated under CL and CR
XMVF VF NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK0 S0 NBIAS VF VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMK1 S1 NBIAS VF VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
XMK2 S2 NBIAS VF VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
XMKD CR NBIAS VF VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* upper bits' common-gate devices at the split units' current density, so
* every copy of the source sits at one drain voltage near 0.2 V
XMK3 S3 NBIAS V3 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK4 S4 NBIAS V4 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK5 S5 NBIAS V5 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* steering cells onto CL and CR
XB0 VDD VSS C0 S0 CL CR trim_cell
XB1 VDD VSS C1 S1 CL CR trim_cell
XB2 VDD VSS C2 S2 CL CR trim_cell
XB3 VDD VSS C3 S3 CL CR trim_cell
XB4 VDD VSS C4 S4 CL CR trim_cell
XB5 VDD VSS C5 S5 CL CR trim_cell

* one cascode a side between the steered nodes and the tail lines
* TL and TR move at 2 fLO; a bit's switched node on them would steer its own
* capacitance with its current and add a term out of proportion to the bit
* W=8 L=0.5: weak inversion up to 34 uA, so CL and CR sit near 0.65 V
XMCL TL NCAS CL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCR TR NCAS CR VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends trim_array
