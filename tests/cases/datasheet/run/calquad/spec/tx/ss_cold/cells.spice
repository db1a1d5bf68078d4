* The cells of bench tx
* core, extracted by Magic
.subckt core VDD VSS OUTP OUTN
.ends core
