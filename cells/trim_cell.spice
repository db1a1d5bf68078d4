* calquad trim cell: one bit's steering pair and its static driver
* S carries the bit's current from the trim array's source bank
.subckt trim_cell VDD VSS D S TL TR

* steering pair
* minimum size: at most 17 uA a cell, and every femtofarad here loads TL and TR
* S is the bit's source, and TL and TR its side's cascode in the array
XML TL D S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR TR DN S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* static driver, one inverter for the complement; D = 1 steers to TL
* pfet L=0.25, as in the tail cell, for its leakage at ff_hot
XIN DN D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP DN D VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends trim_cell
