* calquad core, drawn by layout/core.py
.subckt core VDD VSS TI0 TI1 TI2 TI3 TI4 TI5 TI6 TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6
+ TRI0 TRI1 TRI2 TRI3 TRI4 TRI5 TRQ0 TRQ1 TRQ2 TRQ3 TRQ4 TRQ5
+ NBIAS NCAS LOI_P LOI_N LOQ_P LOQ_N OUTP OUTN
* tail arrays
XTAI VDD VSS TI0 TI1 TI2 TI3 TI4 TI5 TI6 NBIAS NCAS TLI TRI tail_array
XTAQ VDD VSS TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 NBIAS NCAS TLQ TRQ tail_array

* carrier-feedthrough trims, (2c - 64) It on each rail's tail lines
XTMI VDD VSS TRI0 TRI1 TRI2 TRI3 TRI4 TRI5 NBIAS NCAS TLI TRI trim_array
XTMQ VDD VSS TRQ0 TRQ1 TRQ2 TRQ3 TRQ4 TRQ5 NBIAS NCAS TLQ TRQ trim_array

* quads share the outputs, so I and Q sum in current
XQI VSS TLI TRI LOI_P LOI_N OUTP OUTN quad
XQQ VSS TLQ TRQ LOQ_P LOQ_N OUTP OUTN quad
.ends core
