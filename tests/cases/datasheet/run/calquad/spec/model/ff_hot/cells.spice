* The cells of bench model
* core, extracted by Magic
.subckt core VDD VSS OUTP OUTN
.ends core
