* calquad trim levels at DC, each rail's 64 codes through the core's outputs
.include ../cells/bias.spice
.include common/trim.sp

* dut with both LOs at rest, LOP high: TL to OUTP and TR to OUTN on each rail
VDD vdd 0 {vdd}
VEN en 0 {vdd}
XBIAS vdd 0 en nbias ncas bias
XDUT vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ tri0 tri1 tri2 tri3 tri4 tri5 trq0 trq1 trq2 trq3 trq4 trq5
+ nbias ncas vdd 0 vdd 0 outp outn core
VMP vdd mp 0
VMN vdd mn 0
ROUTP mp outp 100
ROUTN mn outn 100

* currents are read to 1e-4 of a trim unit on 2 mA
.option reltol=1e-7 abstol=1e-14

.control
* alter, not alterparam and reset: each operating point starts from the last
* the loop's vectors live in the const plot, which every op leaves in place
op
let vsupply=v(vdd)
set supply=$&vsupply
setplot const
let high=$supply

* i, with q at 32
let code=0
while code < 64
  let rest=code
  let level=high*(rest - 2*floor(rest/2))
  alter vtri0 dc=$&level
  let rest=floor(rest/2)
  let level=high*(rest - 2*floor(rest/2))
  alter vtri1 dc=$&level
  let rest=floor(rest/2)
  let level=high*(rest - 2*floor(rest/2))
  alter vtri2 dc=$&level
  let rest=floor(rest/2)
  let level=high*(rest - 2*floor(rest/2))
  alter vtri3 dc=$&level
  let rest=floor(rest/2)
  let level=high*(rest - 2*floor(rest/2))
  alter vtri4 dc=$&level
  let rest=floor(rest/2)
  let level=high*(rest - 2*floor(rest/2))
  alter vtri5 dc=$&level
  op
  let diff=i(vmp)-i(vmn)
  echo "level i $&code $&diff" >> levels.txt
  setplot const
  let code=code+1
end

* back to 32
alter vtri0 dc=0
alter vtri1 dc=0
alter vtri2 dc=0
alter vtri3 dc=0
alter vtri4 dc=0
alter vtri5 dc=$&high

* q, with i at 32
let code=0
while code < 64
  let rest=code
  let level=high*(rest - 2*floor(rest/2))
  alter vtrq0 dc=$&level
  let rest=floor(rest/2)
  let level=high*(rest - 2*floor(rest/2))
  alter vtrq1 dc=$&level
  let rest=floor(rest/2)
  let level=high*(rest - 2*floor(rest/2))
  alter vtrq2 dc=$&level
  let rest=floor(rest/2)
  let level=high*(rest - 2*floor(rest/2))
  alter vtrq3 dc=$&level
  let rest=floor(rest/2)
  let level=high*(rest - 2*floor(rest/2))
  alter vtrq4 dc=$&level
  let rest=floor(rest/2)
  let level=high*(rest - 2*floor(rest/2))
  alter vtrq5 dc=$&level
  op
  let diff=i(vmp)-i(vmn)
  echo "level q $&code $&diff" >> levels.txt
  setplot const
  let code=code+1
end
rusage elapsed
.endc
.end
