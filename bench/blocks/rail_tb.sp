* calquad rail, block bench
* model header for hand runs, removed under signoff
.include ../../build/corners/tt.spice
.include ../../cells/tail_cell.spice
.include ../../cells/tail_array.spice
.include ../../cells/quad.spice

.param flo=2.44e9 tlo={1/flo} lohi={vdd} tedge=60p
.param iref=71.25u

VDD vdd 0 {vdd}

* replica bias, bench only, Iu/4 into quarter-size replicas of the unit's source and cascode
* NCAS rides on a triode nfet and a res_high_po so the source drain tracks the corners
IB vdd nbias {iref}
XRC nbias ncas nb1 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRS nb1 nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
IC vdd ncas {iref}
XNC1 ncas ncas nc1 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNC2 nc1 ncas nc2 0 sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNCR nc2 0 0 sky130_fd_pr__res_high_po w=1 l=4

* thermometer code, T[j] rises at 10(j+1) ns, through 1 kohm
VT0 t0s 0 PULSE(0 {vdd} 10n 100p 100p 1 2)
VT1 t1s 0 PULSE(0 {vdd} 20n 100p 100p 1 2)
VT2 t2s 0 PULSE(0 {vdd} 30n 100p 100p 1 2)
VT3 t3s 0 PULSE(0 {vdd} 40n 100p 100p 1 2)
VT4 t4s 0 PULSE(0 {vdd} 50n 100p 100p 1 2)
VT5 t5s 0 PULSE(0 {vdd} 60n 100p 100p 1 2)
VT6 t6s 0 PULSE(0 {vdd} 70n 100p 100p 1 2)
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
RT5 t5s t5 1k
RT6 t6s t6 1k

* lo, 60 ps edges through 50 ohm and 20 fF of wire
* LON starts high so the operating point has the full tail through one switch
VLOP lops 0 PULSE(0 {lohi} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
VLON lons 0 PULSE({lohi} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
RLOP lops lop 50
RLON lons lon 50
CWLP lop 0 20f
CWLN lon 0 20f

* dut, with 20 fF of wire on TL and TR
XARR vdd 0 t0 t1 t2 t3 t4 t5 t6 nbias ncas tl tr tail_array
CWTL tl 0 20f
CWTR tr 0 20f
XQ 0 tl tr lop lon outp outn quad

* load, half the balun primary on each side and 0.2 pF of pad and wire
RLP vdd outp 100
RLN vdd outn 100
CLP outp 0 0.2p
CLN outn 0 0.2p

.save v(outp) v(outn) v(tl) v(tr) v(ncas) v(nbias) v(lops) v(xarr.xc0.s) v(xarr.xc0.x) v(xarr.xc6.s) v(xarr.xc6.x)
+ v(vdd) i(vlop) v(xarr.xc3.sl) v(xarr.xc3.sr) v(t3) v(lop) v(lon) i(vdd)

.control
set num_threads=1
set noaskquit
* device probes need the schematic, as an extracted netlist renumbers devices
set devprobe
* operating point, code 0 at the LO top
op
if $?devprobe
let iu = vector(7)
let iu[0] = @m.xarr.xc0.xmc.msky130_fd_pr__nfet_01v8[id]
let iu[1] = @m.xarr.xc1.xmc.msky130_fd_pr__nfet_01v8[id]
let iu[2] = @m.xarr.xc2.xmc.msky130_fd_pr__nfet_01v8[id]
let iu[3] = @m.xarr.xc3.xmc.msky130_fd_pr__nfet_01v8[id]
let iu[4] = @m.xarr.xc4.xmc.msky130_fd_pr__nfet_01v8[id]
let iu[5] = @m.xarr.xc5.xmc.msky130_fd_pr__nfet_01v8[id]
let iu[6] = @m.xarr.xc6.xmc.msky130_fd_pr__nfet_01v8[id]
let iumean = mean(iu)
let iusig = sqrt(mean((iu - iumean)^2)*7/6)
let iu_ua = iu*1e6
let iumean_ua = iumean*1e6
let iusig_pct = floor(1e4*100*iusig/iumean + 0.5)/1e4
let j = 0
while j lt 7
  let tmp = iu_ua[j]
  echo "iu_ua_$&j = $&tmp"
  let j = j + 1
end
echo "iu_mean_ua = $&iumean_ua"
echo "iu_sigma_pct = $&iusig_pct"
* headroom at the LO top
let op_vs = v(xarr.xc0.s)
let op_vx = v(xarr.xc0.x)
let op_vcs = v(tr)
let op_src_marg = op_vs - @m.xarr.xc0.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
let op_cas_marg = op_vx - op_vs - @m.xarr.xc0.xmc.msky130_fd_pr__nfet_01v8[vdsat]
let op_steer_mv = 1000*(op_vcs - op_vx)
let op_vgs_quad = v(lon) - v(tr)
echo "op_vcs_v = $&op_vcs"
echo "op_vds_src_v = $&op_vs"
echo "op_src_margin_v = $&op_src_marg"
let op_vcasd = op_vx - op_vs
echo "op_vds_cas_v = $&op_vcasd"
echo "op_cas_margin_v = $&op_cas_marg"
echo "op_vds_steer_mv = $&op_steer_mv"
echo "op_vgs_quad_v = $&op_vgs_quad"
let op_ncas = v(ncas)
let op_nbias = v(nbias)
echo "op_ncas_v = $&op_ncas"
echo "op_nbias_v = $&op_nbias"

end
* transient, codes 0 to 7 for 10 ns each
tran 2p 80n 0 10p
let tstop = time[length(time)-1]
if tstop lt 79.99e-9
  echo "FAIL: transient stopped at $&tstop"
  quit 2
end
let flo = 2.44e9
let w = 2*pi*flo
let vd = v(outp) - v(outn)
let vdc = vd*cos(w*time)
let vds = vd*sin(w*time)
let vlc = v(lops)*cos(w*time)
let vls = v(lops)*sin(w*time)
let npr = 9
let tw = npr/flo
let amp = vector(8)*0
let ph = vector(8)*0
let sre = vector(8)*0
let sim = vector(8)*0
let k = 0
while k lt 8
  let t2 = (k+1)*10e-9 - 50e-12
  let t1 = t2 - tw
  meas tran mc integ vdc from=$&t1 to=$&t2
  meas tran ms integ vds from=$&t1 to=$&t2
  meas tran lc integ vlc from=$&t1 to=$&t2
  meas tran ls integ vls from=$&t1 to=$&t2
  let re = 2*mc/tw
  let im = -2*ms/tw
  let lre = 2*lc/tw
  let lim = -2*ls/tw
  let amp[k] = 1000*sqrt(re^2 + im^2)
  let rre = re*lre + im*lim
  let rim = im*lre - re*lim
  let ph[k] = 180/pi*(atan(rim/rre) + pi*(rre lt 0)*(1 - 2*(rim lt 0)))
  let sre[k] = rre/sqrt(lre^2 + lim^2)
  let sim[k] = rim/sqrt(lre^2 + lim^2)
  let tmpa = amp[k]
  let tmpp = ph[k]
  echo "amp_$&k = $&tmpa"
  echo "ph_$&k = $&tmpp"
  let k = k + 1
end
* tail current and levels of the stack at code 7
let t2 = 80e-9 - 50e-12
let t1 = t2 - tw
let iload = (2*v(vdd) - v(outp) - v(outn))/100
meas tran itail avg iload from=$&t1 to=$&t2
let vcas = v(xarr.xc0.x) - v(xarr.xc0.s)
let vsteer = v(tl) - v(xarr.xc0.x)
meas tran vcs avg v(tl) from=$&t1 to=$&t2
meas tran vcsmin min v(tl) from=$&t1 to=$&t2
meas tran vsrc avg v(xarr.xc0.s) from=$&t1 to=$&t2
meas tran vsrcmin min v(xarr.xc0.s) from=$&t1 to=$&t2
meas tran vcasm avg vcas from=$&t1 to=$&t2
meas tran vcasmin min vcas from=$&t1 to=$&t2
meas tran vst avg vsteer from=$&t1 to=$&t2
meas tran idd avg i(vdd) from=$&t1 to=$&t2
let itail_ma = itail*1000
let vds_steer_mv = vst*1000
meas tran vddm avg v(vdd) from=$&t1 to=$&t2
let pdd_mw = -idd*vddm*1000
echo "itail_ma = $&itail_ma"
echo "vcs_v = $&vcs"
echo "vcs_min_v = $&vcsmin"
echo "vds_src_v = $&vsrc"
echo "vds_src_min_v = $&vsrcmin"
echo "vds_cas_v = $&vcasm"
echo "vds_cas_min_v = $&vcasmin"
echo "vds_steer_mv = $&vds_steer_mv"
echo "pdd_mw = $&pdd_mw"
* lo line load from the charge of one rising half period, bench wire included
let nlo = floor(78.5e-9*flo)
let tr1 = nlo/flo - 10e-12
let tr2 = tr1 + 0.5/flo
meas tran qlo integ i(vlop) from=$&tr1 to=$&tr2
meas tran lohi_v max v(lop) from=$&tr1 to=$&tr2
meas tran lolo_v min v(lop) from=$&tr1 to=$&tr2
let lo_line_ff = -qlo/(lohi_v - lolo_v)*1e15
echo "lo_line_ff = $&lo_line_ff"
* end-point inl of the phasors, and the same with Im (am-pm)
let dre = sre - sre[0]
let dim = sim - sim[0]
let d7 = dre[7]^2 + dim[7]^2
let inlre = 7*(dre*dre[7] + dim*dim[7])/d7 - vector(8)
let inlim = 7*(dim*dre[7] - dre*dim[7])/d7
let inl_lsb = vecmax(abs(inlre))
let inl_quad_lsb = vecmax(abs(inlim))
echo "inl_lsb = $&inl_lsb"
echo "inl_quad_lsb = $&inl_quad_lsb"
* unit currents from the code steps, each step moves one cell from TR to TL
let ustep = vector(7)*0
let k = 0
while k lt 7
  let ustep[k] = sqrt((sre[k+1] - sre[k])^2 + (sim[k+1] - sim[k])^2)
  let k = k + 1
end
let umean = mean(ustep)
let iu_step_sigma_pct = floor(1e4*100*sqrt(mean((ustep - umean)^2)*7/6)/umean + 0.5)/1e4
echo "iu_step_sigma_pct = $&iu_step_sigma_pct"
* the run fails without the full code or the tail current
let a7 = amp[7]
if a7 lt 50
  echo "FAIL: full-code amplitude $&a7 mV"
  quit 3
end
if itail lt 0.5e-3
  echo "FAIL: tail current"
  quit 3
end
.endc
.end
