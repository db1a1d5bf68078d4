* core: the drawn core of Calquad: both tail arrays (with their cell drivers)
* and both quads. The I and Q quads share the output nodes, so their currents
* sum at the balun primary (current-mode I/Q combining).
* Ports: VDD VSS TI0..TI6 TQ0..TQ6 NBIAS NCAS LOI_P LOI_N LOQ_P LOQ_N OUTP OUTN
* Wire loads inside the core are estimates until the core is drawn (then the
* extracted netlist replaces this file and they go).
.subckt core VDD VSS TI0 TI1 TI2 TI3 TI4 TI5 TI6 TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6
+ NBIAS NCAS LOI_P LOI_N LOQ_P LOQ_N OUTP OUTN
XTAI VDD VSS TI0 TI1 TI2 TI3 TI4 TI5 TI6 NBIAS NCAS TLI TRI tail_array
XTAQ VDD VSS TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 NBIAS NCAS TLQ TRQ tail_array
XQI VSS TLI TRI LOI_P LOI_N OUTP OUTN quad
XQQ VSS TLQ TRQ LOQ_P LOQ_N OUTP OUTN quad
* estimated wire loads: tail array to quad (about 30 um of metal 1/2 each)
CWTLI TLI VSS 8f
CWTRI TRI VSS 8f
CWTLQ TLQ VSS 8f
CWTRQ TRQ VSS 8f
* the shared outputs cross the core (about 60 um each, metal 3)
CWOP OUTP VSS 12f
CWON OUTN VSS 12f
.ends core
