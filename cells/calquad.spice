* calquad top level
.subckt calquad VDD VSS EN LOIP LOIN LOQP LOQN TI0 TI1 TI2 TI3 TI4 TI5 TI6
+ TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TRI0 TRI1 TRI2 TRI3 TRI4 TRI5 TRQ0 TRQ1 TRQ2 TRQ3 TRQ4 TRQ5
+ OUTP OUTN

* blocks
XBIAS VDD VSS EN NBIAS NCAS bias
XLOBI VDD VSS EN LOIP LOIN LOI_P LOI_N lobuf
XLOBQ VDD VSS EN LOQP LOQN LOQ_P LOQ_N lobuf
XCORE VDD VSS TI0 TI1 TI2 TI3 TI4 TI5 TI6 TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6
+ TRI0 TRI1 TRI2 TRI3 TRI4 TRI5 TRQ0 TRQ1 TRQ2 TRQ3 TRQ4 TRQ5
+ NBIAS NCAS LOI_P LOI_N LOQ_P LOQ_N OUTP OUTN core

* estimated wire loads
* LO lines, about 100 um of metal 2
CWLIP LOI_P VSS 20f
CWLIN LOI_N VSS 20f
CWLQP LOQ_P VSS 20f
CWLQN LOQ_N VSS 20f

* bias lines, about 300 um
CWNB NBIAS VSS 40f
CWNC NCAS VSS 40f

* outputs, wire and a 150 fF pad
CWOP OUTP VSS 160f
CWON OUTN VSS 160f

* thermometer lines, about 150 um
CWI0 TI0 VSS 12f
CWI1 TI1 VSS 12f
CWI2 TI2 VSS 12f
CWI3 TI3 VSS 12f
CWI4 TI4 VSS 12f
CWI5 TI5 VSS 12f
CWI6 TI6 VSS 12f
CWQ0 TQ0 VSS 12f
CWQ1 TQ1 VSS 12f
CWQ2 TQ2 VSS 12f
CWQ3 TQ3 VSS 12f
CWQ4 TQ4 VSS 12f
CWQ5 TQ5 VSS 12f
CWQ6 TQ6 VSS 12f

* the trim pins are static, held by the radio's register file: no wire load
.ends calquad
