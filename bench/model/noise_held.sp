* calquad model bench, tail cell noise on held bias lines
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../cells/tail_cell.spice
.include ../../cells/quad.spice

* the same cell as the noise run, its NBIAS and NCAS held by noiseless sources
* at the bias's own operating point, so only the cell, its quad and the lo buffer make noise
VDD vdd 0 dc {vdd} ac 1
VEN en_s 0 {vdd}
REN en_s en 50
RLOP lop_s 0 50
RLON lon_s 0 50
XBIAS vdd 0 en nbias ncas bias
XLOB vdd 0 en lop_s lon_s lop lon lobuf
VNBIAS nbias_held 0 0
VNCAS ncas_held 0 0
XCELL vdd 0 vdd nbias_held ncas_held tl tr tail_cell
XQUAD 0 tl tr lop lon outp outn quad

VOP vdd outp 0
VON vdd outn 0
HOP diff mid VOP 1k
HON mid 0 VON -1k

.control
op
let nbias_op = v(nbias)
let ncas_op = v(ncas)
alter vnbias dc = nbias_op
alter vncas dc = ncas_op
op
print i(vop) i(von) v(lop) v(lon) v(xcell.x) v(nbias) v(nbias_held) v(ncas) v(ncas_held)
* the integrated noise plot is the current one after noise; its number moves with the plots before it
noise v(diff) vdd dec 10 1k 1meg
print onoise_total
rusage totalcputime
.endc
.end
