* tail_array -- one rail's signed 3-bit thermometer tail DAC of Calquad.
* Ports: VDD VSS T0 T1 T2 T3 T4 T5 T6 NBIAS NCAS TL TR
*   T<j> thermometer bit of cell j (T[j] = 1 steers cell j to TL)
*   TL TR to the quad's left and right common sources
* Seven separate tail_cell instances (never m=7: copies made with m share
* one mismatch draw). Figures (schematic, tt): 7 Iu = 2.0 mA; the rail level
* is (sum T - sum not T) Iu = (2k - 7) Iu for code k. Measured (rail_tb):
* unit steps at the output equal within 0.22 % rms at every corner (the
* code-dependent part), 0.70-0.92 % with mismatch; end-point INL 0.003 LSB
* (tt), 0.015-0.018 LSB with mismatch (tt, three seeds).
.subckt tail_array VDD VSS T0 T1 T2 T3 T4 T5 T6 NBIAS NCAS TL TR
XC0 VDD VSS T0 NBIAS NCAS TL TR tail_cell
XC1 VDD VSS T1 NBIAS NCAS TL TR tail_cell
XC2 VDD VSS T2 NBIAS NCAS TL TR tail_cell
XC3 VDD VSS T3 NBIAS NCAS TL TR tail_cell
XC4 VDD VSS T4 NBIAS NCAS TL TR tail_cell
XC5 VDD VSS T5 NBIAS NCAS TL TR tail_cell
XC6 VDD VSS T6 NBIAS NCAS TL TR tail_cell
.ends tail_array
