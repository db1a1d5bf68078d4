* calquad tail array
.subckt tail_array VDD VSS T0 T1 T2 T3 T4 T5 T6 NBIAS NCAS TL TR
* cells are separate instances, not m=7, because copies made with m share one mismatch draw
XC0 VDD VSS T0 NBIAS NCAS TL TR tail_cell
XC1 VDD VSS T1 NBIAS NCAS TL TR tail_cell
XC2 VDD VSS T2 NBIAS NCAS TL TR tail_cell
XC3 VDD VSS T3 NBIAS NCAS TL TR tail_cell
XC4 VDD VSS T4 NBIAS NCAS TL TR tail_cell
XC5 VDD VSS T5 NBIAS NCAS TL TR tail_cell
XC6 VDD VSS T6 NBIAS NCAS TL TR tail_cell
.ends tail_array
