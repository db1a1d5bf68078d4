Calquad design note
===================

Calquad is a 2.44 GHz digital-to-RF I/Q modulator IP on SKY130 at 1.8 V for
the transmitter of a duty-cycled medical wearable radio. Each rail (I and Q)
is a double-balanced Gilbert quad with no RF transconductor. Its tail is a
signed 3-bit thermometer current DAC of seven cascoded unit cells, and each
cell steers its current to the quad's left or right pair as the data decide.
Code k gives the rail a level of 2k - 7 units, from -7 to +7 in steps of 2.
The I and Q currents sum in current mode on a shared off-chip 4:1 balun.

Origin
------

The combined DAC-mixer is that of "A 90 nm CMOS Low-Power 60 GHz Transceiver
With Integrated Baseband Circuitry" (Section II, Figs. 2 and 3). A current DAC
acts directly as the tail of the switching quad, so the baseband never exists
as an analog voltage and no transconductor adds noise, power or distortion.
The sections below give what changed for the 2.4 GHz ISM band and for SKY130.

Design choices
--------------

Cascoded tail cells
~~~~~~~~~~~~~~~~~~~

At 60 GHz in 90 nm a plain current source sufficed for a few codes. Here the
quad's common source moves by tens of millivolts with the code and with the
LO, and a single nfet_01v8 at L = 0.5 has an output conductance of about
80 uS at 285 uA, which would let the unit current follow the code. Each unit
cell therefore stacks a current source, a cascode and an lvt steering pair
that runs in triode with at most 50 mV across it. The rail bench
(bench/blocks/rail_tb.sp) reads an end-point INL of 0.003 LSB at tt on the
schematic.

The cell driver makes before it breaks. Its final inverters have a strong
pull-up, so the rising steering gate leads the falling one and the two gates
cross high. Both switches conduct through every change and the cascode's
drain never collapses.

Off-chip lumped balun
~~~~~~~~~~~~~~~~~~~~~

At 2.44 GHz an on-chip transformer of useful Q would be larger than the whole
core. The IP drives an off-chip lumped 4:1 balun instead, which presents
200 ohm differential at the primary and drives the 50 ohm load. The bench
fixture (bench/fixtures/balun.sp) is a centre-tapped transformer with lossy
coupled windings and two ideal tuning capacitors. Its values come from a
least-squares fit that includes the core's estimated output capacitance
(bench/fixtures/balun_fit.py).

Headroom at 1.8 V
~~~~~~~~~~~~~~~~~

Under each output, which swings about 0.2 V a side below VDD, the stack holds
a quad switch, a steering switch, the cascode and the current source. At
1.62 V and -20 C (ss_cold) this leaves the quad's common source near 0.56 V.
Body effect lifts the lvt threshold to 0.69 V there, and the quad switches
are 24 um wide (two 12 um halves) to carry the tail current with the gate
drive that remains (Design failures, T1).

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

The radio sleeps between packets, so the bias must settle quickly after EN
rises and draw almost no current while EN is low. The bias is a beta
multiplier that primes a Vgs/R reference. Its NBIAS and NCAS legs carry at
least 53 uA each and drive the 14 tail gates and 14 cascode gates directly.
When EN is low, every PMOS gate is pulled to VDD and every NMOS gate, the beta
multiplier's own included, to VSS, and each wake starts from the same state.
The LO buffers park their outputs complementary and clamp their inputs in
sleep.

Output amplitude
~~~~~~~~~~~~~~~~

The output is about 1 dB above the square-wave estimate (2/pi)^2 (7 Iu)^2 x
200 ohm less the balun's loss. The tail itself is modulated at twice the LO
rate: the quad's common source dips at each LO crossing, and the capacitance
of the steering and cascode drains gives back charge in the dip and takes it
mid-phase, so the current that reaches the quad swings from 0.12 mA at the
crossings to 3.35 mA mid-phase (a second harmonic of 0.90 mA on 2.02 mA of
DC, rail bench at tt, code 7, schematic). The switching mixes that harmonic
into the carrier, and the differential output current's fundamental is
3.01 mA against 2.57 mA for a square wave of the DC tail (+1.4 dB at the
quad, +1.0 dB at the load), while the same quad on an ideal DC source gives
only +0.3 dB. A model of the output power must therefore take the rail's
fundamental from a block run, not from (2/pi) 7 Iu.

Core layout
~~~~~~~~~~~

The core (both tail arrays and both quads) is drawn by layout/core.py. The 28
current-source halves stand in one row of two-finger devices, I and Q
columns alternating, and the two halves of each cell sit at mirrored slots
about the row centre, so every cell has the row's centroid and a linear
gradient along the row cancels within each rail and between the rails. End
dummies close the row, and dummy poly over field runs above and below it.
Each cell's cascode and steering pair stand in its column above the sources,
and the cell drivers have a row of their own at the far side from the quads.
Each quad switch is drawn as two halves, laid cross-coupled (gates P N P N
N P N P). The LO lines enter from the sides and swap tracks over their
quad's centre, so the two lines of a rail have equal length, and OUTP and
OUTN leave as a mirrored pair.

.. image:: plots/core_layout.png

Complex-baseband model
~~~~~~~~~~~~~~~~~~~~~~

The model (calquad/model.py) takes its parameters from three transient runs
of the whole top level at the corner, each from the active operating point so
that all three share one bias state. In rail run I the Q LO sources are at
rest, so the Q buffer parks its lines and the Q quad carries DC only. The
I code is stepped 0..7 and each step gives a phasor S_I[k] at the load. Rail
run Q gives S_Q[k] in the same way with the I LO at rest. Each phasor is taken
over the last 10 LO periods before the next capture edge and referred to the
programmed phase of the LOIP source from t = 0, because rail run Q has no
LOIP signal to measure. The check run sends the four full-code states with
both LOs running. It is never a source of the tables.

By superposition a symbol is s(i, q) = S_I[i] + S_Q[q]. The full-code output
power is the mean of abs(s)^2 / (2 x 50 ohm) over the four QPSK states, and
pout_err_db is its distance from the same mean in the check run. The rail
angle iq_phase_deg is the angle of (S_Q[7] - S_Q[0]) / (S_I[7] - S_I[0]), and
each rail's feedthrough is (S[0] + S[7]) / 2.

The mean power of the four states is abs(F)^2 + abs(A_I)^2 + abs(A_Q)^2,
where F is the feedthrough and A_I, A_Q are the rail vectors, because every
cross term cancels over the four states. pout_err therefore tests
superposition: compression of the summed swing, coupling between the rails
through the shared outputs and bias, and a difference between the runs' bias
states. It cannot see a fault inside one rail, such as a rail turned by
180 degrees or a halved tail array, because such a fault moves the tables and
the check run alike. The project's own row quadrature (iq_phase_deg within 60
to 120 degrees at typical) and the EVM carry those faults. Fault F2, the Q LO
lines crossed into the core, turns the Q table by 180 degrees and fails the
quadrature row.

A code step follows a first-order response, a delay and a time constant
fitted by least squares to the one-period phasors after each of the seven
steps of rail run I. The delay is mostly the decoder's latency from the
SCLK edge through the bridges and the cell drivers. A burst starts with the
wake envelope of rail run I, which wakes after an active period and a short
sleep, as in use.

The noise is an estimate, because ngspice has no periodic noise analysis.
The output current noise of one tail cell, steered left on the real bias
into a quad parked by its LO buffer, is integrated by .noise from 1 kHz to
1 MHz (the noise bandwidth of a receiver that integrates over a 500 ns
symbol). Seven cells are summed in power for each rail, and the noise lies
along the rail's own axis in proportion to the rail's 7 Iu. The bias noise
that all cells share is counted once in each cell, not coherently. KLU is
turned off for that run because it breaks .noise.

EVM is computed over 1,000 random QPSK symbols at 2 Msym/s (fixed seed). Each
symbol is integrated over its 500 ns, as by a receiver matched to the DAC's
square pulse, and EVM is the RMS error over the RMS ideal after the
least-squares complex gain. No mirror image is fitted, so a swapped or
inverted rail shows as a large EVM.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 12 24 64

   * - Block
     - Source
     - Contents
   * - bias
     - cells/bias.spice
     - Beta multiplier with a start-up injector, Vgs/R reference and cascoded
       PMOS mirrors. NBIAS comes from a replica of the unit source, held at
       its Vds by a replica cascode. NCAS comes from a diode cascode on a
       res_high_po.
   * - lobuf
     - cells/lobuf.spice
     - Per side, a MIM coupling capacitor, an lvt self-biased inverter with
       res_high_po feedback and three tapered inverters. A weak cross-coupled
       pair keeps the two sides complementary. A small LO activity detector
       enables a push that sets the rest state (OUTP high, OUTN low) when EN
       is high and the LO is absent, so one side of each quad always conducts
       (Design failures, L9).
   * - tail_cell
     - cells/tail_cell.spice
     - Unit current source, cascode, lvt steering pair and its driver.
   * - tail_array
     - cells/tail_array.spice
     - Seven separate tail_cell instances for one rail.
   * - quad
     - cells/quad.spice
     - Four lvt switches, each drawn as two halves.
   * - core
     - cells/core.spice
     - The drawn core, which contains both tail arrays and both quads.
   * - calquad
     - cells/calquad.spice
     - The top level, with the estimated wire loads between the blocks
       (the drawn core carries its own, extracted).
   * - calquad_dec
     - rtl/calquad_dec.sv
     - Binary to thermometer decoder for both rails.

The decoder sets thermometer line T[j] of a rail when the rail's code is
greater than j, and T[j] high steers tail cell j to the quad's left pair.
Both rails are registered on the same SCLK rising edge, so all 14 tail cells
switch together. RST_N is asynchronous and active low. It sets both rails to
code 0, with every line low and every cell steered right (level -7).

The measured figures are in the results table of the README, each with the
run that made it.
