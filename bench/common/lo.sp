* Calquad bench part: the quadrature LO, 2.44 GHz sines of 0.4 V peak
* open-circuit behind 50 ohm each (the IP AC-couples them on chip); Q leads I
* by 90 degrees; N is the antiphase of P. lo_ref is the LOIP source's
* open-circuit node, the phase reference of every phasor. The parameter
* lo_amp (default 0.4) sets the amplitude; 0 holds the LO at rest.
.param lo_amp=0.4
VLOIP lo_ref 0 sin(0 {lo_amp} 2.44g 0 0 0)
VLOIN lo_in  0 sin(0 {lo_amp} 2.44g 0 0 180)
VLOQP lo_qp  0 sin(0 {lo_amp} 2.44g 0 0 90)
VLOQN lo_qn  0 sin(0 {lo_amp} 2.44g 0 0 270)
RLOIP lo_ref loip 50
RLOIN lo_in  loin 50
RLOQP lo_qp  loqp 50
RLOQN lo_qn  loqn 50
