* calquad quadrature lo bench part
* lo_amp=0 holds the LO at rest
.param lo_amp=0.4

* sources, Q leading I
* lo_ref is the phase reference of every phasor
VLOIP lo_ref 0 sin(0 {lo_amp} 2.44g 0 0 0)
VLOIN lo_in  0 sin(0 {lo_amp} 2.44g 0 0 180)
* Q starts three quarter periods late from its mean, so no coupling capacitor charges with an offset
VLOQP lo_qp  0 sin(0 {lo_amp} 2.44g {0.75/2.44e9} 0 0)
VLOQN lo_qn  0 sin(0 {lo_amp} 2.44g {0.75/2.44e9} 0 180)

* source resistance
RLOIP lo_ref loip 50
RLOIN lo_in  loin 50
RLOQP lo_qp  loqp 50
RLOQN lo_qn  loqn 50
