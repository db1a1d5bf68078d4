* calquad model bench, tail cell noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../cells/tail_cell.spice
.include ../../cells/quad.spice

* one tail cell steered left, on the real bias, into a quad parked by its LO buffer
* the noise analysis needs an ac value on its input source, here the supply
VDD vdd 0 dc {vdd} ac 1
VEN en_s 0 {vdd}
REN en_s en 50
RLOP lop_s 0 50
RLON lon_s 0 50
XBIAS vdd 0 en nbias ncas bias
XLOB vdd 0 en lop_s lon_s lop lon lobuf
XCELL vdd 0 vdd nbias ncas tl tr tail_cell
XQUAD 0 tl tr lop lon outp outn quad

* outputs held at VDD as by the balun's centre tap; the H pair reads 1 kohm times the
* differential current without adding noise
VOP vdd outp 0
VON vdd outn 0
HOP diff mid VOP 1k
HON mid 0 VON -1k

.control
op
print i(vop) i(von) v(lop) v(lon) v(xcell.x) v(nbias) v(ncas)
* the integrated noise plot is the current one after noise; its number moves with the plots before it
noise v(diff) vdd dec 10 1k 1meg
print onoise_total
rusage totalcputime
.endc
.end
