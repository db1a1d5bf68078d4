* Calquad balun fixture alone: input impedance and insertion loss at 2.44 GHz
* A 1 A differential AC current drives the primary (with the core's estimated
* 0.2 pF a side), the centre tap is at AC ground, the secondary drives 50 ohm.
* zin is v(P,N); the insertion loss is the load power over the power into the
* primary (the balun's efficiency), in dB.
.include bench/fixtures/balun.sp
XB P N CT LOAD balun
VCT CT 0 0
RL LOAD 0 50
COP P 0 0.2p
CON N 0 0.2p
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
