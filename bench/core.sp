* calquad core testbench, the four full-code states into 100 ohm a side
.include ../cells/bias.spice
.include ../cells/lobuf.spice
.include common/lo.sp
.include common/trim.sp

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

* codes (7,7) (7,0) (0,7) (0,0), read from 40 ns, after the buffers' release has settled
VTI ti_s 0 pwl(0 {vdd} 60.45n {vdd} 60.55n 0)
VTQ tq_s 0 pwl(0 {vdd} 48.45n {vdd} 48.55n 0 60.45n 0 60.55n {vdd} 72.45n {vdd} 72.55n 0)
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

.control
save time v(outp) v(outn) v(lo_ref) v(vdd) v(loi_p) v(loi_n) v(loq_p) v(loq_n) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
tran 2p 84.5n 0 10p
write core.raw time v(outp) v(outn) v(lo_ref) v(vdd) v(loi_p) v(loi_n) v(loq_p) v(loq_n) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
rusage totalcputime
.endc
.end
