* calquad model bench sources
* each rail's LO has its own amplitude, so one rail can be held at rest
.param lo_i_amp=0.4 lo_q_amp=0.4

* lo, Q leading I
* lo_ref is the LOIP source, phase 0 from t = 0
VLOIP lo_ref 0 sin(0 {lo_i_amp} 2.44g 0 0 0)
VLOIN lo_in  0 sin(0 {lo_i_amp} 2.44g 0 0 180)
* Q starts three quarter periods late from its mean, so no coupling capacitor charges with an offset
VLOQP lo_qp  0 sin(0 {lo_q_amp} 2.44g {0.75/2.44e9} 0 0)
VLOQN lo_qn  0 sin(0 {lo_q_amp} 2.44g {0.75/2.44e9} 0 180)
RLOIP lo_ref loip 50
RLOIN lo_in  loin 50
RLOQP lo_qp  loqp 50
RLOQN lo_qn  loqn 50

* dut
VDD vdd 0 {vdd}
XDUT vdd 0 en loip loin loqp loqn ci0 ci1 ci2 ci3 ci4 ci5 ci6
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 tri0 tri1 tri2 tri3 tri4 tri5
+ trq0 trq1 trq2 trq3 trq4 trq5 outp outn calquad

* symbol clock 125 MHz, rising at 8 + 8k ns; reset released at 5 ns
VCLK clk_s 0 pulse(0 {vdd} 7.5n 1n 1n 3n 8n)
RCLK clk_s sclk 50
VRST rst_s 0 pwl(0 0 4.5n 0 5.5n {vdd})
RRST rst_s rst_n 50

* data bits through 50 ohm
RDI2 di2_s di2 50
RDI1 di1_s di1 50
RDI0 di0_s di0 50
RDQ2 dq2_s dq2 50
RDQ1 dq1_s dq1 50
RDQ0 dq0_s dq0 50
