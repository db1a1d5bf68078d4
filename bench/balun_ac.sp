* calquad balun fixture ac test
.include bench/fixtures/balun.sp

* dut
XB P N CT LOAD balun
VCT CT 0 0
RL LOAD 0 50

* core output capacitance
COP P 0 0.2p
CON N 0 0.2p

* differential drive
IDRV N P dc 0 ac 1

.ac lin 1 2.44g 2.44g
.control
set num_threads=1
run
let zin = v(p) - v(n)
let pin = 0.5 * real(zin)
let pl = 0.5 * mag(v(load))^2 / 50
let lossdb = -10 * log10(pl / pin)
let zre = real(zin)
let zim = imag(zin)
echo zin_re_ohm = $&zre
echo zin_im_ohm = $&zim
echo loss_db = $&lossdb
.endc
.end
