* The cells of bench core
* core, extracted by Magic
.subckt core VDD VSS OUTP OUTN
.ends core
