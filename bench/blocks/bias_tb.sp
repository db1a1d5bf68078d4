* calquad bias generator, block bench
* model header, swapped for another corner
.include ../../build/corners/tt.spice
.include ../../cells/bias.spice

* unit tail cell without its steering pair
.subckt tcell VT VSS NBIAS NCAS
XA X NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB X NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC VT NCAS X VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
* the 14 cells of both rails and 0.3 pF of wire on each gate line
.subckt load14 VT VSS NBIAS NCAS
X1 VT VSS NBIAS NCAS tcell
X2 VT VSS NBIAS NCAS tcell
X3 VT VSS NBIAS NCAS tcell
X4 VT VSS NBIAS NCAS tcell
X5 VT VSS NBIAS NCAS tcell
X6 VT VSS NBIAS NCAS tcell
X7 VT VSS NBIAS NCAS tcell
X8 VT VSS NBIAS NCAS tcell
X9 VT VSS NBIAS NCAS tcell
X10 VT VSS NBIAS NCAS tcell
X11 VT VSS NBIAS NCAS tcell
X12 VT VSS NBIAS NCAS tcell
X13 VT VSS NBIAS NCAS tcell
X14 VT VSS NBIAS NCAS tcell
CWB NBIAS VSS 0.3p
CWC NCAS VSS 0.3p
.ends

* case a, supply ramp over 10 us with EN tied high
VSA SA 0 PWL(0 0 10u {vdd})
VIA SA VDDA 0
VTA SA TA 0
RENA SA ENA 50
XBA VDDA 0 ENA NBA NCA bias
XLA TA 0 NBA NCA load14
* case b, wake at 1 us, sleep at 3 us and re-wake at 4 us
VDDB VDDB 0 {vdd}
VTB TB 0 {vdd}
VENB ENS 0 PWL(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd})
RENB ENS ENB 50
XBB VDDB 0 ENB NBB NCB bias
XLB TB 0 NBB NCB load14
* case c, from the operating point
VDDC VDDC 0 {vdd}
VTC TC 0 {vdd}
RENC VDDC ENC 50
XBC VDDC 0 ENC NBC NCC bias
XLC TC 0 NBC NCC load14
* one more cell on case c with its drain at the quad's common source

VQC QC 0 0.6
XPC QC 0 NBC NCC tcell

.control
set num_threads=1
save i(VTA) i(VTB) i(VTC) i(VDDB) v(VDDB) v(NBB) v(NCB) v(NBA) v(NBC) v(xlc.x1.x) v(xpc.x)
save @m.xba.xminj.msky130_fd_pr__nfet_01v8[id] @m.xbb.xminj.msky130_fd_pr__nfet_01v8[id]
save @m.xba.xmpd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbb.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbc.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.2n 11u 0 1n
let ita = i(VTA)/2*1000
let itb = -i(VTB)/2*1000
let itc = -i(VTC)/2*1000
let iddb = -i(VDDB)*1e6
let iinja = abs(@m.xba.xminj.msky130_fd_pr__nfet_01v8[id])
let iinjb = abs(@m.xbb.xminj.msky130_fd_pr__nfet_01v8[id])
let irefa = abs(@m.xba.xmpd.msky130_fd_pr__pfet_01v8_lvt[id])
let irefb = abs(@m.xbb.xmpd.msky130_fd_pr__pfet_01v8_lvt[id])
let irefc = abs(@m.xbc.xmpd.msky130_fd_pr__pfet_01v8_lvt[id])
* a failed meas leaves its sentinel negative and the run fails
let fa = -1
let fb = -1
let fc = -1
let fr = -1
let ppa = -1
let ppb = -1
let isl = -1
let irc = -1
let pdd = -1
let ija = -1
let ijb = -1
let ira = -1
let irb = -1
meas tran fa avg ita from=10.8u to=11u
meas tran ppa pp ita from=10.8u to=11u
meas tran fb avg itb from=2.8u to=3u
meas tran ppb pp itb from=2.8u to=3u
meas tran fr avg itb from=10.8u to=11u
meas tran fc avg itc from=10.8u to=11u
meas tran irc avg irefc from=10.8u to=11u
meas tran isl avg iddb from=3.8u to=4u
meas tran pdd avg iddb from=2.8u to=3u
meas tran ija find iinja at=11u
meas tran ijb find iinjb at=3u
meas tran ira find irefa at=11u
meas tran irb find irefb at=3u
if fa <= 0 or fb <= 0 or fr <= 0 or fc <= 0 or irc <= 0 or ppa < 0 or ppb < 0 or isl < 0 or ija < 0 or ijb < 0 or ira <= 0 or irb <= 0
  echo "bias_tb: a measurement failed"
  quit 1
end
* wake is the last time after the EN edge with itail outside 11 % of its final value
let t0 = 1.0005u
let outb = (abs(itb - fb) gt 0.11*fb) * (time gt t0) * (time lt 3u)
let wake = (vecmax(outb*time) - t0)*1e9
if wake < 0
  let wake = 0
end
let t1 = 4.0005u
let outr = (abs(itb - fr) gt 0.11*fr) * (time gt t1)
let rewake = (vecmax(outr*time) - t1)*1e9
if rewake < 0
  let rewake = 0
end
let iratio = fa/fc
if fb/fc < iratio
  let iratio = fb/fc
end
let ripa = 100*ppa/fa
let ripb = 100*ppb/fb
let ripple = ripa
if ripb > ripple
  let ripple = ripb
end
let inja = 100*ija/ira
let injb = 100*ijb/irb
let inject = inja
if injb > inject
  let inject = injb
end
meas tran vsup avg v(VDDB) from=2.8u to=3u
let pbias = pdd*vsup*1e-3
echo "itail_ma = $&fc"
let irefu = irc*1e6
echo "iref_ua = $&irefu"
echo "itail_a_ma = $&fa"
echo "itail_b_ma = $&fb"
echo "itail_rewake_ma = $&fr"
echo "wake_ns = $&wake"
echo "rewake_ns = $&rewake"
echo "iref_ratio = $&iratio"
echo "ripple_pct = $&ripple"
echo "inject_pct = $&inject"
echo "idd_sleep_ua = $&isl"
echo "pbias_mw = $&pbias"
meas tran vsrc avg v(xlc.x1.x) from=10.8u to=11u
meas tran vsrc06 avg v(xpc.x) from=10.8u to=11u
echo "vsrc_vdd_v = $&vsrc"
echo "vsrc_06_v = $&vsrc06"
.endc
.end
