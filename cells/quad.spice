* quad -- one rail's double-balanced switching quad of Calquad (no RF
* transconductor: the tail DAC's TL/TR currents are commutated directly).
* Ports: VSS TL TR LOP LON OUTP OUTN
*   VSS   bulk of the four switches
*   TL    left common source (cells with D = 1): LOP -> OUTP, LON -> OUTN
*   TR    right common source (cells with D = 0): LOP -> OUTN, LON -> OUTP
*   OUTP OUTN open-drain current outputs to the balun primary
* Switches: nfet_01v8_lvt L=0.15 (fastest, lowest Vt), W=24 each, drawn
* as two separate W=12 halves for a cross-coupled layout.
* Why W=24, not the plan's 14: with the source near 0.5 V the body effect
* lifts the lvt Vt to 0.69 V (ss_cold), so W=14 needs Vgs = 1.11 V at 2 mA
* (plan: 0.9 V) and the common source sat at 0.43 V mean at ss_cold
* (cascode Vds 0.18 V). W=24 gives Vgs 0.99 V at the LO top and a 0.56 V
* mean common source at ss_cold. The LO line load, measured from the LO
* source's charge per edge in rail_tb, is 58 fF with 20 fF of wire
* (W=14: 43 fF), inside the 80 fF budget.
* Figures (schematic, rail_tb, 100 ohm + 0.2 pF a side): full-code
* fundamental of v(OUTP) - v(OUTN) 288 mV (tt), 287-289 mV at ss_cold,
* ss_hot, ff_hot.
.subckt quad VSS TL TR LOP LON OUTP OUTN
* left pair on TL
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
