* calquad decoder bench part
* input bridges
AIN [sclk rst_n di2 di1 di0 dq2 dq1 dq0] [dsclk drst dsi2 dsi1 dsi0 dsq2 dsq1 dsq0] cq_in
.model cq_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)

* decoder
* d_cosim loads the Verilator build because the Icarus route fails on a second transient
ADEC [dsclk drst dsi2 dsi1 dsi0 dsq2 dsq1 dsq0]
+ [dti6 dti5 dti4 dti3 dti2 dti1 dti0 dtq6 dtq5 dtq4 dtq3 dtq2 dtq1 dtq0] cq_dec
.model cq_dec d_cosim simulation="$ROOT/build/rtl/calquad_dec_cosim.so"

* output bridges
AOUT [dti6 dti5 dti4 dti3 dti2 dti1 dti0 dtq6 dtq5 dtq4 dtq3 dtq2 dtq1 dtq0]
+ [ti6 ti5 ti4 ti3 ti2 ti1 ti0 tq6 tq5 tq4 tq3 tq2 tq1 tq0] cq_out
.model cq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* flip-flop drive
RI0 ti0 ci0 1k
RI1 ti1 ci1 1k
RI2 ti2 ci2 1k
RI3 ti3 ci3 1k
RI4 ti4 ci4 1k
RI5 ti5 ci5 1k
RI6 ti6 ci6 1k
RQ0 tq0 cq0 1k
RQ1 tq1 cq1 1k
RQ2 tq2 cq2 1k
RQ3 tq3 cq3 1k
RQ4 tq4 cq4 1k
RQ5 tq5 cq5 1k
RQ6 tq6 cq6 1k
