* The cells of bench match
* core
.subckt quad VSS OUTP OUTN
.ends quad
.subckt core VDD VSS OUTP OUTN
X1 VSS OUTP OUTN quad
.ends core
