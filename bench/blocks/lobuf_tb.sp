* lobuf_tb: block bench of the limiting LO buffer (one phase), transistor level
*
* Stimulus: VDD ramps 0 -> {vdd} in 5 ns with EN low and the LO sources at rest;
* sleep current is averaged over 50-70 ns (a transient, never an operating point).
* The LO (2.44 GHz, 0.4 V peak open circuit, INN in antiphase) starts at 70 ns,
* each side through 50 ohm; EN rises at 90 ns (1 ns edge, through 50 ohm).
* Load per output: the quad's LO line, four nfet_01v8_lvt W=7 L=0.15 gates
* (sources at 0.6 V, drains at VDD, each from its own source so their currents
* stay out of the power figure) plus 20 fF of wire.
* Figures over the last 20 LO periods (the settled state), max step 10 ps:
*   lo_high_v, lo_low_v  OUTP/OUTN at the middle of their high/low phase (worse output)
*   lo_cross_v           OUTP where OUTP - OUTN crosses zero, lowest of 16 crossings
*   rise_ps, fall_ps     20-80 % of VDD, slower output
*   duty_pct             fraction of the period with OUTP > OUTN, 8 periods
*   duty_se_pct          fraction of the period with OUTP > VDD/2 (shows the overlap)
*   power_mw             mean VDD power over 8 whole periods
*   wake_ns              EN edge to the end of the last LO period whose OUTP - OUTN
*                        swing is outside 1 dB of the settled swing
*   bias_ns              the same for the input bias (per-period mean of S1's input
*                        within 10 mV of its settled value)
*   idd_sleep_ua         EN low, LO at rest (judged at ff_hot)
*   idd_sleep_lo_ua, park_outp_v, park_outn_v   EN low with the LO running
* Any failed measurement ends the run with exit code 3.

* model header for hand runs (swap in ss_hot, ss_cold, ff_hot, tt_mm); signoff supplies its own
.include /tmp/corners/tt.spice
.include ../../cells/lobuf.spice

.param tlo=70n ten=90n tstop=250n flo=2.44e9

VDD vdd 0 PWL(0 0 5n {vdd})
VEN en_s 0 PULSE(0 {vdd} {ten} 1n 1n 1 2)
REN en_s en 50
VLP lop 0 SIN(0 0.4 {flo} {tlo} 0 0)
VLN lon 0 SIN(0 -0.4 {flo} {tlo} 0 0)
RLP lop inp 50
RLN lon inn 50

XDUT vdd 0 en inp inn outp outn lobuf

* quad LO-line loads (fixture): DC levels of the real circuit
VQD qd 0 {vdd}
VQS qs 0 0.6
XLP1 qd outp qs 0 sky130_fd_pr__nfet_01v8_lvt W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XLP2 qd outp qs 0 sky130_fd_pr__nfet_01v8_lvt W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XLP3 qd outp qs 0 sky130_fd_pr__nfet_01v8_lvt W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XLP4 qd outp qs 0 sky130_fd_pr__nfet_01v8_lvt W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XLN1 qd outn qs 0 sky130_fd_pr__nfet_01v8_lvt W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XLN2 qd outn qs 0 sky130_fd_pr__nfet_01v8_lvt W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XLN3 qd outn qs 0 sky130_fd_pr__nfet_01v8_lvt W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XLN4 qd outn qs 0 sky130_fd_pr__nfet_01v8_lvt W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
CWP outp 0 20f
CWN outn 0 20f

.save v(outp) v(outn) v(en) v(vdd) i(vdd) v(xdut.xp) v(xdut.xn)

.control
set num_threads=1
tran 2p 250n 0 10p
let per = 1/2.44e9
let tstop = 250e-9
let tw0 = tstop - 20*per
let vd = v(outp) - v(outn)
let bad = 0

* ---- supply value and the EN edge
let vddv = -1e30
meas tran vddv avg v(vdd) from=$&tw0 to=$&tstop
if vddv < -1e29
  echo lobuf_tb: no transient result
  quit 3
end
let v20 = 0.2*vddv
let v50 = 0.5*vddv
let v80 = 0.8*vddv
let ten = -1e30
meas tran ten when v(en)=$&v50 rise=1
if ten < -1e29
  echo lobuf_tb: no EN edge (did the transient run?)
  quit 3
end

* ---- sleep current (EN low, LO at rest)
let isl = -1e30
meas tran isl avg i(vdd) from=50n to=70n
let idd_sleep_ua = -1e6*isl
* parked outputs at the end of sleep, with the LO running (70-90 ns)
let tpk = ten - 1e-9
let park_outp_v = -1e30
let park_outn_v = -1e30
meas tran park_outp_v find v(outp) at=$&tpk
meas tran park_outn_v find v(outn) at=$&tpk
let isl_lo = -1e30
meas tran isl_lo avg i(vdd) from=75n to=$&tpk
let idd_sleep_lo_ua = -1e6*isl_lo
if (isl < -1e29) | (park_outp_v < -1e29) | (park_outn_v < -1e29) | (isl_lo < -1e29)
  let bad = 1
end

* ---- edges, levels and crossing, both outputs, over the settled window
let rise_ps = 0
let fall_ps = 0
let lo_high_v = 1e3
let lo_low_v = -1e3
foreach nd outp outn
  let t20 = -1e30
  let t80 = -1e30
  meas tran t20 when v($nd)=$&v20 rise=1 td=$&tw0
  meas tran t80 when v($nd)=$&v80 rise=1 td=$&t20
  let tr = 1e12*(t80 - t20)
  let t80f = -1e30
  let t20f = -1e30
  meas tran t80f when v($nd)=$&v80 fall=1 td=$&tw0
  meas tran t20f when v($nd)=$&v20 fall=1 td=$&t80f
  let tf = 1e12*(t20f - t80f)
  if (t20 < -1e29) | (t80 < -1e29) | (t80f < -1e29) | (t20f < -1e29)
    let bad = 1
  end
  if tr > rise_ps
    let rise_ps = tr
  end
  if tf > fall_ps
    let fall_ps = tf
  end
  * high level at the middle of the high phase, low level at the middle of the low phase
  let tu = -1e30
  let tdn = -1e30
  let tu2 = -1e30
  meas tran tu when v($nd)=$&v50 rise=1 td=$&tw0
  meas tran tdn when v($nd)=$&v50 fall=1 td=$&tu
  meas tran tu2 when v($nd)=$&v50 rise=1 td=$&tdn
  if (tu < -1e29) | (tdn < -1e29) | (tu2 < -1e29)
    let bad = 1
  end
  let tmh = 0.5*(tu + tdn)
  let tml = 0.5*(tdn + tu2)
  let vh = -1e30
  let vl = -1e30
  meas tran vh find v($nd) at=$&tmh
  meas tran vl find v($nd) at=$&tml
  if (vh < -1e29) | (vl < -1e29)
    let bad = 1
  end
  if vh < lo_high_v
    let lo_high_v = vh
  end
  if vl > lo_low_v
    let lo_low_v = vl
  end
end

* ---- crossing of OUTP and OUTN, differential and single-ended duty, power: 8 whole periods
let nper = 8
let k = 1
let lo_cross_v = 1e3
let dsum = 0
let dsesum = 0
let tstart = tw0
while k <= nper
  let tr1 = -1e30
  let tf1 = -1e30
  let tr2 = -1e30
  meas tran tr1 when vd=0 rise=1 td=$&tstart
  meas tran tf1 when vd=0 fall=1 td=$&tr1
  meas tran tr2 when vd=0 rise=1 td=$&tf1
  let vxr = -1e30
  let vxf = -1e30
  meas tran vxr find v(outp) at=$&tr1
  meas tran vxf find v(outp) at=$&tf1
  let su = -1e30
  let sd = -1e30
  let su2 = -1e30
  meas tran su when v(outp)=$&v50 rise=1 td=$&tstart
  meas tran sd when v(outp)=$&v50 fall=1 td=$&su
  meas tran su2 when v(outp)=$&v50 rise=1 td=$&sd
  if (tr1 < -1e29) | (tf1 < -1e29) | (tr2 < -1e29) | (vxr < -1e29) | (vxf < -1e29) | (su < -1e29) | (sd < -1e29) | (su2 < -1e29)
    let bad = 1
  end
  if vxr < lo_cross_v
    let lo_cross_v = vxr
  end
  if vxf < lo_cross_v
    let lo_cross_v = vxf
  end
  let dsum = dsum + (tf1 - tr1)/(tr2 - tr1)
  let dsesum = dsesum + (sd - su)/(su2 - su)
  if k = 1
    let tp0 = tr1
  end
  let tp1 = tr2
  let tstart = tr2 - 0.25*per
  let k = k + 1
end
let duty_pct = 100*dsum/nper
let duty_se_pct = 100*dsesum/nper
let ip = -1e30
meas tran ip avg i(vdd) from=$&tp0 to=$&tp1
if ip < -1e29
  let bad = 1
end
let power_mw = -1e3*ip*vddv

* ---- wake: per-period swing of OUTP-OUTN (and the input bias) from the EN edge
let amp_fin = -1e30
meas tran amp_fin pp vd from=$&tw0 to=$&tstop
let xb_fin = -1e30
meas tran xb_fin avg v(xdut.xp) from=$&tw0 to=$&tstop
if (amp_fin < -1e29) | (xb_fin < -1e29)
  let bad = 1
end
let wake_ns = 0
let bias_ns = 0
let t0 = ten
while t0 + per < tw0
  let t1 = t0 + per
  let ak = -1e30
  meas tran ak pp vd from=$&t0 to=$&t1
  let xk = -1e30
  meas tran xk avg v(xdut.xp) from=$&t0 to=$&t1
  if (ak < -1e29) | (xk < -1e29)
    let bad = 1
  end
  if (ak < amp_fin*0.8913) | (ak > amp_fin*1.122)
    let wake_ns = 1e9*(t1 - ten)
  end
  if abs(xk - xb_fin) > 0.01
    let bias_ns = 1e9*(t1 - ten)
  end
  let t0 = t1
end
if wake_ns = 0
  let bad = 1
end

if bad > 0
  echo lobuf_tb: a measurement failed
  quit 3
end
echo "lo_high_v = $&lo_high_v"
echo "lo_low_v = $&lo_low_v"
echo "lo_cross_v = $&lo_cross_v"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "duty_se_pct = $&duty_se_pct"
echo "power_mw = $&power_mw"
echo "wake_ns = $&wake_ns"
echo "bias_ns = $&bias_ns"
echo "idd_sleep_ua = $&idd_sleep_ua"
echo "idd_sleep_lo_ua = $&idd_sleep_lo_ua"
echo "park_outp_v = $&park_outp_v"
echo "park_outn_v = $&park_outn_v"
quit 0
.endc
.end
