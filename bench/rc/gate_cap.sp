* calquad quad switch gate capacitance at the LO crossing
* model header for hand runs, from the run folder two levels under the project
.include ../../build/corners/tt.spice

* one 12 um half of a quad switch, conducting a quarter of 7 Iu = 2.21 mA at
* the crossing, where both switches on the tail line share it
.param vcross=1.14 itail=2.21m vout=1.58
VG g 0 dc {vcross} ac 1
VD d 0 {vout}
IS s 0 {itail/4}
XM d g s 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* the source floats to carry the current at dc and is ac ground through 1 F,
* so the ac gate current is Cgg alone
CS s 0 1

.control
set num_threads=1
op
let vsource = v(s)
echo "vsource_v = $&vsource"
ac lin 1 100meg 100meg
let cgg = -imag(i(vg)) / (2 * pi * 100e6)
if cgg <= 0
  echo "gate_cap: no gate capacitance"
  quit 1
end
let cgate_ff = cgg * 1e15
echo "cgate_ff = $&cgate_ff"
quit 0
.endc
.end
