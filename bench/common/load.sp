* Calquad bench part: the load. The balun fixture (bench/fixtures/balun.sp)
* with its centre tap on the bench's one VDD node through the ammeter VCT (0 V,
* a current probe), and the 50 ohm load on node load.
.include ../fixtures/balun.sp
XBAL outp outn vct load balun
VCT vdd vct 0
RLOAD load 0 50
