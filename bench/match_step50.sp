* calquad match testbench with 50 ns code steps
.include ../cells/calquad.spice
.include common/lo.sp
.include common/load.sp
.include common/decoder.sp
.include common/trim.sp

VDD vdd 0 {vdd}
XDUT vdd 0 en loip loin loqp loqn ci0 ci1 ci2 ci3 ci4 ci5 ci6
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 tri0 tri1 tri2 tri3 tri4 tri5
+ trq0 trq1 trq2 trq3 trq4 trq5 outp outn calquad
VEN en_s 0 {vdd}
REN en_s en 50
VRST rst_s 0 pwl(0 0 4.5n 0 5.5n {vdd})
RRST rst_s rst_n 50
VCLK clk_s 0 pulse(0 {vdd} 49.5n 1n 1n 24n 50n)
RCLK clk_s sclk 50
* data, written by bench/match_codes.py 50 50
VDI2 di2_s 0 pwl(0 {vdd*0} 224.5n {vdd*0} 225.5n {vdd*1} 824.5n {vdd*1} 825.5n {vdd*0})
RDI2 di2_s di2 50
VDI1 di1_s 0 pwl(0 {vdd*0} 124.5n {vdd*0} 125.5n {vdd*1} 224.5n {vdd*1} 225.5n {vdd*0} 324.5n {vdd*0} 325.5n {vdd*1} 824.5n {vdd*1} 825.5n {vdd*0})
RDI1 di1_s di1 50
VDI0 di0_s 0 pwl(0 {vdd*0} 74.5n {vdd*0} 75.5n {vdd*1} 124.5n {vdd*1} 125.5n {vdd*0} 174.5n {vdd*0} 175.5n {vdd*1} 224.5n {vdd*1} 225.5n {vdd*0} 274.5n {vdd*0} 275.5n {vdd*1} 324.5n {vdd*1} 325.5n {vdd*0} 374.5n {vdd*0} 375.5n {vdd*1} 824.5n {vdd*1} 825.5n {vdd*0})
RDI0 di0_s di0 50
VDQ2 dq2_s 0 pwl(0 {vdd*1} 424.5n {vdd*1} 425.5n {vdd*0} 624.5n {vdd*0} 625.5n {vdd*1} 824.5n {vdd*1} 825.5n {vdd*0})
RDQ2 dq2_s dq2 50
VDQ1 dq1_s 0 pwl(0 {vdd*1} 424.5n {vdd*1} 425.5n {vdd*0} 524.5n {vdd*0} 525.5n {vdd*1} 624.5n {vdd*1} 625.5n {vdd*0} 724.5n {vdd*0} 725.5n {vdd*1} 824.5n {vdd*1} 825.5n {vdd*0})
RDQ1 dq1_s dq1 50
VDQ0 dq0_s 0 pwl(0 {vdd*1} 424.5n {vdd*1} 425.5n {vdd*0} 474.5n {vdd*0} 475.5n {vdd*1} 524.5n {vdd*1} 525.5n {vdd*0} 574.5n {vdd*0} 575.5n {vdd*1} 624.5n {vdd*1} 625.5n {vdd*0} 674.5n {vdd*0} 675.5n {vdd*1} 724.5n {vdd*1} 725.5n {vdd*0} 774.5n {vdd*0} 775.5n {vdd*1} 824.5n {vdd*1} 825.5n {vdd*0})
RDQ0 dq0_s dq0 50

.control
save time v(load) v(lo_ref) v(sclk) v(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
tran 2p 902n 0 10p
write match.raw time v(load) v(lo_ref) v(sclk) v(vdd) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(ti6) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6)
rusage totalcputime
.endc
.end
