* calquad load bench part
* balun
.include ../fixtures/balun.sp
XBAL outp outn vct load balun

* centre-tap ammeter
VCT vdd vct 0

* load
RLOAD load 0 50
