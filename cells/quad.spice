* calquad switching quad
.subckt quad VSS TL TR LOP LON OUTP OUTN

* left pair on TL
* W=24 because body effect lifts the lvt Vt to 0.69 V at ss_cold
* two W=12 halves for a cross-coupled layout
XLPA OUTP LOP TL VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPB OUTP LOP TL VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLNA OUTN LON TL VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLNB OUTN LON TL VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* right pair on TR
XRPA OUTN LOP TR VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRPB OUTN LOP TR VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRNA OUTP LON TR VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRNB OUTP LON TR VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends quad
