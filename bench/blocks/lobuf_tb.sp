* calquad lo buffer, block bench

* model header, swapped for another corner
.include ../../build/corners/tt.spice
.include ../../cells/lobuf.spice

* EN high at 70 ns with the LO at rest, LO from 270 ns, sleep 350-370 ns with the LO running
.param tlo=270n ten1=70n toff=350n ten=370n tstop=530n flo=2.44e9 alo=0.4

* sources, each LO side and EN through 50 ohm
VDD vdd 0 PWL(0 0 5n {vdd})
VEN en_s 0 PWL(0 0 {ten1} 0 {ten1+1n} {vdd} {toff} {vdd} {toff+1n} 0 {ten} 0 {ten+1n} {vdd})
REN en_s en 50
VLP lop 0 SIN(0 {alo} {flo} {tlo} 0 0)
VLN lon 0 SIN(0 {-alo} {flo} {tlo} 0 0)
RLP lop inp 50
RLN lon inn 50

* dut
XDUT vdd 0 en inp inn outp outn lobuf

* load, two quad switches of two W=12 halves on each line at their DC levels, and 20 fF of wire
VQD qd 0 {vdd}
VQS qs 0 0.6
XLP1 qd outp qs 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLP2 qd outp qs 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLP3 qd outp qs 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLP4 qd outp qs 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLN1 qd outn qs 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLN2 qd outn qs 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLN3 qd outn qs 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLN4 qd outn qs 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
CWP outp 0 20f
CWN outn 0 20f

.save v(outp) v(outn) v(en) v(vdd) i(vdd) v(xdut.xp) v(xdut.xn)

.control
set num_threads=1
tran 2p 530n 0 10p
let per = 1/2.44e9
let tstop = 530e-9
let tw0 = tstop - 20*per
let vd = v(outp) - v(outn)
let bad = 0

* supply and the EN edge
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
meas tran ten when v(en)=$&v50 rise=2
if ten < -1e29
  echo lobuf_tb: no EN edge (did the transient run?)
  quit 3
end

* sleep current, EN low and the LO at rest
let isl = -1e30
meas tran isl avg i(vdd) from=50n to=70n
let idd_sleep_ua = -1e6*isl
* parked outputs and sleep current with the LO running
let tpk = ten - 1e-9
let park_outp_v = -1e30
let park_outn_v = -1e30
meas tran park_outp_v find v(outp) at=$&tpk
meas tran park_outn_v find v(outn) at=$&tpk
let isl_lo = -1e30
meas tran isl_lo avg i(vdd) from=355n to=$&tpk
let idd_sleep_lo_ua = -1e6*isl_lo
if (isl < -1e29) | (park_outp_v < -1e29) | (park_outn_v < -1e29) | (isl_lo < -1e29)
  let bad = 1
end

* rest state with EN high and the LO at rest, one output above 0.9 VDD and the other below 0.1 VDD
let rest_p_v = -1e30
let rest_n_v = -1e30
meas tran rest_p_v find v(outp) at=270n
meas tran rest_n_v find v(outn) at=270n
let rpmax = -1e30
let rpmin = -1e30
let rnmax = -1e30
let rnmin = -1e30
meas tran rpmax max v(outp) from=170n to=270n
meas tran rpmin min v(outp) from=170n to=270n
meas tran rnmax max v(outn) from=170n to=270n
meas tran rnmin min v(outn) from=170n to=270n
let irest = -1e30
meas tran irest avg i(vdd) from=250n to=270n
if (rest_p_v < -1e29) | (rest_n_v < -1e29) | (rpmax < -1e29) | (rpmin < -1e29) | (rnmax < -1e29) | (rnmin < -1e29) | (irest < -1e29)
  let bad = 1
end
let idd_rest_ua = -1e6*irest
let rest_swing_mv = 1e3*(rpmax - rpmin)
if 1e3*(rnmax - rnmin) > rest_swing_mv
  let rest_swing_mv = 1e3*(rnmax - rnmin)
end
let rest_ok = 0
if (rpmin > 0.9*vddv) & (rnmax < 0.1*vddv)
  let rest_ok = 1
end
if (rnmin > 0.9*vddv) & (rpmax < 0.1*vddv)
  let rest_ok = 1
end

* edges and levels of both outputs over the last 20 periods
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
  * levels at the middle of the high and low phases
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

* crossing, duty and power over 8 whole periods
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

* wake, per-period swing within 1 dB and the input bias within 10 mV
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
  * the bias is averaged over 5 periods because a single period's mean is off by up to
  * 8 mV where the window edges fall between time steps
  let t5 = t0 + 5*per
  let xk = -1e30
  meas tran xk avg v(xdut.xp) from=$&t0 to=$&t5
  if (ak < -1e29) | (xk < -1e29)
    let bad = 1
  end
  if (ak < amp_fin*0.8913) | (ak > amp_fin*1.122)
    let wake_ns = 1e9*(t1 - ten)
  end
  if abs(xk - xb_fin) > 0.01
    let bias_ns = 1e9*(t5 - ten)
  end
  let t0 = t1
end
if wake_ns = 0
  let bad = 1
end

* the LO starting late with EN high
let tl0 = 270e-9
let late_ns = 0
let tq = tl0
while tq + per < 350e-9
  let tq1 = tq + per
  let aq = -1e30
  meas tran aq pp vd from=$&tq to=$&tq1
  if aq < -1e29
    let bad = 1
  end
  if (aq < amp_fin*0.8913) | (aq > amp_fin*1.122)
    let late_ns = 1e9*(tq1 - tl0)
  end
  let tq = tq1
end
let late_swing_v = -1e30
meas tran late_swing_v pp vd from=330n to=350n
if late_swing_v < -1e29
  let bad = 1
end

if bad > 0
  echo lobuf_tb: a measurement failed
  quit 3
end
if rest_ok = 0
  echo "lobuf_tb: rest state not complementary: rest_p_v = $&rest_p_v rest_n_v = $&rest_n_v"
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
echo "rest_p_v = $&rest_p_v"
echo "rest_n_v = $&rest_n_v"
echo "rest_swing_mv = $&rest_swing_mv"
echo "idd_rest_ua = $&idd_rest_ua"
echo "late_ns = $&late_ns"
echo "late_swing_v = $&late_swing_v"
quit 0
.endc
.end
