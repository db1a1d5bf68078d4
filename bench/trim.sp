* calquad trim testbench, the core bench's circuit with codes and trims from states.sp
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../cells/bias.spice
.include ../cells/lobuf.spice
.include common/lo.sp
.include states.sp

* dut
VDD vdd 0 {vdd}
VEN en_s 0 {vdd}
REN en_s en 50
XBIAS vdd 0 en nbias ncas bias
XLOI vdd 0 en loip loin loi_p loi_n lobuf
XLOQ vdd 0 en loqp loqn loq_p loq_n lobuf
XDUT vdd 0 ti0 ti1 ti2 ti3 ti4 ti5 ti6 tq0 tq1 tq2 tq3 tq4 tq5 tq6
+ tri0 tri1 tri2 tri3 tri4 tri5 trq0 trq1 trq2 trq3 trq4 trq5
+ nbias ncas loi_p loi_n loq_p loq_n outp outn core
ROUTP vdd outp 100
ROUTN vdd outn 100

* estimated wire from the buffers and the bias, as in the top level
CWLIP loi_p 0 20f
CWLIN loi_n 0 20f
CWLQP loq_p 0 20f
CWLQN loq_n 0 20f
CWNB nbias 0 40f
CWNC ncas 0 40f

* thermometer lines, every line of a rail alike
RTI0 ti_s ti0 1k
RTI1 ti_s ti1 1k
RTI2 ti_s ti2 1k
RTI3 ti_s ti3 1k
RTI4 ti_s ti4 1k
RTI5 ti_s ti5 1k
RTI6 ti_s ti6 1k
RTQ0 tq_s tq0 1k
RTQ1 tq_s tq1 1k
RTQ2 tq_s tq2 1k
RTQ3 tq_s tq3 1k
RTQ4 tq_s tq4 1k
RTQ5 tq_s tq5 1k
RTQ6 tq_s tq6 1k
.end
