* The cells of bench tx
* core
.subckt quad VSS OUTP OUTN
.ends quad
.subckt core VDD VSS OUTP OUTN
X1 VSS OUTP OUTN quad
.ends core
