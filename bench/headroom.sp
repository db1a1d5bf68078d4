* calquad tail-stack headroom testbench
.include ../cells/calquad.spice
.include common/lo.sp
.include common/load.sp
.include common/trim.sp

* dut
VDD vdd 0 {vdd}
XDUT vdd 0 en loip loin loqp loqn ti0 ti1 ti2 ti3 ti4 ti5 ti6
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tri0 tri1 tri2 tri3 tri4 tri5
+ trq0 trq1 trq2 trq3 trq4 trq5 outp outn calquad
VEN en_s 0 {vdd}
REN en_s en 50

* code (7,7) through 1 kohm, a flip-flop's drive
VT t_s 0 {vdd}
RTI0 t_s ti0 1k
RTI1 t_s ti1 1k
RTI2 t_s ti2 1k
RTI3 t_s ti3 1k
RTI4 t_s ti4 1k
RTI5 t_s ti5 1k
RTI6 t_s ti6 1k
RTQ0 t_s tq0 1k
RTQ1 t_s tq1 1k
RTQ2 t_s tq2 1k
RTQ3 t_s tq3 1k
RTQ4 t_s tq4 1k
RTQ5 t_s tq5 1k
RTQ6 t_s tq6 1k

* the end cells of each rail; device probes need the schematic, as an extracted core renumbers its devices
.control
save time v(load) v(lo_ref) v(vdd)
+ v(xdut.xcore.xtai.xc0.x) v(xdut.xcore.xtai.xc0.s) v(xdut.xcore.xtai.xc6.x) v(xdut.xcore.xtai.xc6.s)
+ v(xdut.xcore.xtaq.xc0.x) v(xdut.xcore.xtaq.xc0.s) v(xdut.xcore.xtaq.xc6.x) v(xdut.xcore.xtaq.xc6.s)
+ @m.xdut.xcore.xtai.xc0.xmc.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xtai.xc6.xmc.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xtaq.xc0.xmc.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xtaq.xc6.xmc.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xtai.xc0.xmsa.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xtai.xc6.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xtaq.xc0.xmsa.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xtaq.xc6.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
tran 2p 48.5n 0 10p
write headroom.raw
rusage totalcputime
.endc
.end
