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

Carrier-feedthrough trim
~~~~~~~~~~~~~~~~~~~~~~~~

Each rail has a 6-bit trim (cells/trim_array.spice, cells/trim_cell.spice)
that adds a level of (2c - 64) It to the rail's tail difference from a static
code c on TRI[5:0] or TRQ[5:0]. Code 32 is level 0. The I trim moves the
carrier phasor along the I rail's axis and the Q trim along the Q rail's, so
the pair can cancel a feedthrough phasor of any angle. It is about Iu/600
(0.50 uA at tt on the trim_dc bench, with Iu 296 uA). The range of 63 It a
side is 0.106 of a unit, -39 dBc of the full-code output, many times the
untrimmed feedthrough of any corner or sample, and the rounding residual of
sqrt(2) It is -72 dBc.

Every bit is a set of copies of one device, because in this kit a device 8
times as wide at one length carries 8 to 46 % more than 8 copies (Design
failures, D2). Bits 3 to 5 are 1, 2 and 4 copies of a source of 8 It (W = 2,
L = 3.2, on the tail's NBIAS). Bits 0 to 2 come from a ninth copy whose
current is split 8 ways by copies of a common-gate unit (lvt, W = 0.5, L = 1,
on NBIAS): 1, 2 and 4 of them feed bits 0 to 2 and one feeds CR, which makes
code 32 level 0. The upper bits' copies sit under common-gate devices at the
units' current density, so every copy of the 8 It source has its drain near
0.2 V. Drawn as 63 copies of one unit, the trims would have added 126
extracted devices to every whole-circuit run (D1); drawn as they are, they
add 108.

Each bit's current is steered by a minimum pair onto CL or CR, and one
cascode a side (lvt, W = 8, L = 0.5, on NCAS) passes CL to TL and CR to TR.
The steered nodes therefore never see the tail lines' ripple at twice the LO
rate, which would have made each bit steer its own capacitance with its
current (D5). Each pair has a static inverter for its complement. The 64 DC
levels are monotonic with a DNL of 0.11 to 0.28 It over the four corners
(trim_dc bench, extracted core, 2026-12-20), and the trims draw 64 It a rail,
about 64 uA in all (0.12 mW at 1.8 V). In sleep NBIAS is at VSS and only the
inverters' leakage remains.

The code is found once at test, at 25 C and 1.8 V, by the search of the trim
bench: the feedthrough of the four full-code states at (32, 32), then with
each trim 16 codes up, gives each trim's gain; the two real equations
F + gI dI + gQ dQ = 0 give the codes, and the four roundings are measured and
the best is kept.

Core layout
~~~~~~~~~~~

The core (both tail arrays and both quads) is drawn by layout/core.py. The 28
current-source halves stand in one row of two-finger devices, I and Q
columns alternating, and the two halves of each cell sit at mirrored slots
about the row centre, so every cell has the row's centroid and a linear
gradient along the row cancels within each rail and between the rails. Three
dummy fingers close each end of the row, and dummy poly over field runs above
it. Each cell's node S reaches its column on a met2 track of its own, and
every track runs the full width of the channel with a VSS track beyond the
outermost two, so each S node carries the same wire (34.4 to 34.9 fF
extracted). Each cell's cascode and steering pair stand in its column above
the sources, and the cell drivers have a row of their own at the far side from
the quads.

The row is split at the centre, its two parts 39.6 um apart, and the gap holds
the carrier-feedthrough trims, the I array to the left of the centre and the Q
array, its mirror image, to the right. Each array has its eight unit sources
in a line under the met2 of the source bus, each copy on a diffusion of its
own under one gate that spans both arrays. The NBIAS bus of the source row
stops at the gap and reaches the trims only through the two outer ends of
this gate, which joins the common-gate bar at the centre. The common-gate
devices of the split and upper bits stand above the unit sources on that
NBIAS bar, and above those the steering pairs with their inverters, beside
the two NCAS cascodes that drive TL and TR. The codes (TRI0 to TRI5 left of
the centre, TRQ0 to TRQ5 right of it) enter at the bottom edge beside the data
inputs and rise on met3 to their inverters. They cross NBIAS only where the
source bus covers it, and a met2 VSS plate lies between them and the gates of
the common-gate band, so the six codes of a rail couple 0.09 fF in all into
NBIAS and at most 0.03 fF into NCAS or a tail rail (capacitance-only
extraction at typical, ``signoff sim signoff/core.toml core --corner tt``,
2026-12-20). VDD reaches the inverters up the centre line from the drivers'
n-tap row. TL and TR rise on met4 to the rail's own met2 lines, each over a
column's VSS tap, so that the risers pass 2.58 um from the nearest SL or SR
line and over no X node.

Each quad switch is drawn as two halves, laid cross-coupled. The stripes
alternate between an output and a tail, so TL and TR each have two stripes.
The I quad ends on OUTP stripes and the Q quad on OUTN stripes, so each output
has five in all. The quad gates are contacted at both ends, from LO lines
above and below the quad, which cuts the distributed gate resistance seen by
the LO to a quarter of a single end's. The LO lines enter from the sides and
swap tracks over their quad's centre, so the two lines of a rail have equal
length, and OUTP and OUTN leave as a mirrored pair on met4.

The four common-source rails run on met2 in the order VSS, TLI, TRI, VSS,
TLQ, TRQ, VSS. Each rail therefore faces its partner and one shield, and no I
rail faces a Q rail. The extracted capacitance of each rail is in the table
below, with the capacitance-only figures of the earlier drawing, in which the
rails were stacked TLI, TRI, TLQ, TRQ and each quad had three TL stripes
against two TR.

Current paths
~~~~~~~~~~~~~

The sign-off extracts capacitance only, so every DC path of the tail current
is sized for the average current limits of the kit's technology LEF at a
junction of 90 C: 2.8 mA/um on met1 and met2, 6.8 mA/um on met3 and met4,
0.36 mA a mcon, 0.29 mA a via1 and 0.48 mA a via2 or via3. The currents are
taken at the top of the tail window, 7 Iu = 2.3 mA a rail (Iu = 0.33 mA).
A quad stripe carries half of its tail's current, because one of the two
switches on it conducts at any time.

The 56 source fingers return through a source bus of 4.5 um below the row, on
met2 across the whole core and on met1 as well under each part of the row,
the two strapped together along their length. The bus reaches the VSS pin, a
met4 strap over the bus and the row, through a via stack in each of the 13
gaps between the columns' met3 lines and one more at each end of the row,
which runs on past the outer gaps, so it is strapped at both ends and between
them. The cell drivers keep the tap rail under them as a VSS of their own, with
their own stacks to the same pin, so their switching current does not move
the sources' reference.

.. list-table::
   :header-rows: 1
   :widths: 30 10 16 10 20 14

   * - Path
     - Current (mA)
     - Metal, width (um)
     - Cuts
     - Share of the metal limit
     - Share of the cut limit
   * - Source VSS stripe (two fingers)
     - 0.16
     - met1, 0.4 (0.23 past the gate contacts)
     - 27 mcon
     - 26 %
     - 2 %
   * - Source drain stripe (node S)
     - 0.16
     - met1, 0.23
     - 1 via1
     - 26 %
     - 57 %
   * - Node S track
     - 0.33
     - met2, 0.32
     - 
     - 37 %
     - 
   * - Cascode source stripes (two)
     - 0.16
     - met1, 0.23
     - 1 via1
     - 26 %
     - 57 %
   * - Cascode drain stripe
     - 0.33
     - met1, 0.23
     - 2 via1
     - 51 %
     - 57 %
   * - Cascode drain bar
     - 0.33
     - met2, 0.66
     - 
     - 18 %
     - 
   * - Steering pair's common stripes (three)
     - 0.16
     - met1, 0.23
     - 2 via1
     - 26 %
     - 28 %
   * - Steering drain stripe (TL or TR)
     - 0.33
     - met1, 0.23
     - 2 via1
     - 51 %
     - 57 %
   * - Common-source rail (TLI, TRI, TLQ, TRQ)
     - 2.3
     - met2, 1.2
     - 
     - 68 %
     - 
   * - Rail to riser
     - 2.3
     - 
     - 12 via2, 12 via3
     - 
     - 40 %
   * - Riser to the quad
     - 2.3
     - met4, 1.6
     - 16 via3
     - 21 %
     - 30 %
   * - Quad tail line
     - 2.3
     - met3, 1.8
     - 
     - 19 %
     - 
   * - Quad stripe (tail or output)
     - 1.15
     - met1 and met2, 0.4 each
     - 4 via2, 37 via1, 33 mcon
     - 51 %
     - 60 %
   * - Output line (both quads)
     - 2.3
     - met3, 1.8
     - 
     - 19 %
     - 
   * - Output riser and pin (OUTP, OUTN)
     - 2.3
     - met4, 1.0
     - 8 via3
     - 34 %
     - 60 %
   * - Source bus
     - 4.4
     - met1 and met2, 4.5 each
     - via1 along its length
     - 17 %
     - 
   * - Source bus to the VSS pin (each of 15 stacks)
     - 4.4 in all
     - 
     - 20 via2, 20 via3
     - 
     - under 46 % if one stack took it all
   * - VSS pin
     - 4.4
     - met4, 17.2
     - 
     - 4 %
     - 

The output carries 2.2 mA of DC and up to 4.4 mA peak, about 3.1 mA RMS a
side, which is 21 % of met4's RMS limit of 14.9 mA/um on the 1.0 um riser.

The trims carry far less. A unit source carries 8 It (4.4 uA, It = Iu/600),
bit 5 four units (17.6 uA), and one array at most 64 It (35 uA) through one
side's NCAS cascode. Their paths are therefore drawn at minimum width with
single cuts. The highest share, 12 %, is the single via1 on a cascode's
drain. Each unit returns through two via1 into the met2 of the source bus,
over which the tail's stacks in the gap take its current to the pin. The
inverters draw no static current.

.. list-table::
   :header-rows: 1
   :widths: 30 10 16 10 20 14

   * - Trim path
     - Current (uA)
     - Metal, width (um)
     - Cuts
     - Share of the metal limit
     - Share of the cut limit
   * - Unit source's VSS row (one unit)
     - 4.4
     - met1, 0.23 by 1.02
     - 3 mcon, 2 via1
     - 1 %
     - 1 %
   * - Bit 5's drains, joined below the units
     - 17.6
     - met1, 0.2
     - 3 mcon a unit
     - 3 %
     - under 1 %
   * - Bit 5's common-gate drains to its steering pair
     - 17.6
     - met1, 0.23; met2, 0.2
     - 1 via1 an end
     - 3 %
     - 6 %
   * - Steering pair's stripes (S, CL or CR)
     - 17.6
     - met1, 0.23
     - 1 via1
     - 3 %
     - 6 %
   * - CL or CR track (whole array)
     - 35
     - met2, 0.2
     - 1 via1 a stripe
     - 6 %
     - 6 %
   * - NCAS cascode's drain to its riser
     - 35
     - met1, 0.23; met2, 0.32
     - 1 via1, 1 via2, 1 via3
     - 5 %
     - 12 %
   * - Riser onto TL or TR
     - 35
     - met4, 0.6
     - 2 via2, 2 via3
     - 1 %
     - 4 %

RC check
~~~~~~~~

``make rc-check`` extracts the core with wire resistance once, outside the
sign-off, which stays capacitance-only. It runs the core bench on that
netlist at typical, and a short deck (bench/rc/drop.sp) that holds the core at
code (7,7) with the LO at rest, so that each quad carries its full tail, and
reads the voltage of every current source's VSS terminal. Each rail of the
core bench is held to its own capacitance-only amplitude within 1 %, and the
four-state feedthrough of both netlists is printed. Magic lumps each device
terminal at one point and each poly gate at its middle, so the check is
pessimistic on contacts and gates: a 12 um quad gate contacted at both ends
reads about 1.1 kohm where the distributed figure is about 0.3 kohm.

The LO lines are judged on Magic's own resistor network (bench/rc/extract.tcl,
extresist), with Magic's node capacitances where Magic puts them and 14.5 fF
at each quad gate. That is the kit model's gate capacitance of a 12 um switch
half at the LO crossing (1.14 V, a quarter of 7 Iu), found by an AC run of
bench/rc/gate_cap.sp. The Elmore delay from each LO port to each of the 16
gates it drives must agree within 0.5 ps. The sign-off command's own RC mode
is not used for this, because it spreads each net's capacitance over four of
the net's pieces chosen in name order (design review K7).

Its run on the layout with the trims (``make rc-check``, 2026-12-20) gave the
following at tt.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - With wire resistance
     - Capacitance only
   * - Core bench, amp_i_mv
     - 328.70 mV (+0.03 %)
     - 328.59 mV
   * - Core bench, amp_q_mv
     - 328.83 mV (+0.05 %)
     - 328.68 mV
   * - Core bench, ft_dbc (four full-code states)
     - -33.48 dBc
     - -68.69 dBc
   * - LO port to quad gate, Elmore delay (16 gates)
     - 17.63 to 17.82 ps, a spread of 0.19 ps
     -
   * - LO port to quad gate, resistance
     - 1134.1 to 1138.8 ohm
     -
   * - Current sources' VSS terminals above VSS
     - 0.79 to 1.84 mV
     -
   * - Drivers' VSS terminals above VSS (cell drivers and the trims'
       inverters)
     - 0.01 to 0.16 mV
     -

Most of the drop at the worst source lies between the finger's diffusion and
its met1 stripe as Magic lumps that contact. Before the trims the same run gave
0.71 to 1.76 mV, and the split row's ends now reach the bus through stacks of
their own. The same drop decks on the earlier drawing gave 18.0 to 31.7 mV and
a core bench of 253.8 mV against 324.9 mV (design review W1).

The -33.48 dBc of the RC netlist is not in the layout. Within every LO line
the TL and TR pairs of gates differ by at most 0.005 ps on Magic's own
network, and the spread of all 16 delays stays between 0.08 and 0.29 ps for a
gate capacitance from 8.6 to 20 fF and for line capacitance from none to the
whole 14.4 fF of the net. The sign-off command's RC mode instead gives the
last piece of each LO line by name, one TL gate behind about 2.2 kohm of
lumped gate, a quarter of the line's capacitance, so both TL pairs lag about
2.7 ps (2.4 degrees). In runs made for the design review on the RC netlist,
shorting the LO gate resistors gave -62.5 dBc, and moving the 27 capacitors
off four gate pieces with every resistor kept gave -65.4 dBc. The item stays
on the pending list as a tool item (rc_feedthrough).

The extracted capacitance of the common-source rails and the S nodes
(capacitance-only extraction at typical, core bench, in fF):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Net or pair
     - Earlier drawing
     - Redrawn, no trim
     - With the trims
   * - TLI, TRI (total)
     - 37.6, 39.9
     - 55.7, 56.5
     - 61.2, 62.6
   * - TLQ, TRQ (total)
     - 43.1, 36.7
     - 58.7, 59.6
     - 64.4, 66.1
   * - TLI to TRI, TLQ to TRQ
     - 9.3, 9.4
     - 11.5, 12.0
     - 12.3, 12.9
   * - TRI to TLQ
     - 8.3
     - 1.2
     - 1.5
   * - the other pairs of an I rail and a Q rail
     - 0.6 to 0.8
     - 1.2 to 1.3
     - 1.4 to 1.5
   * - OUTP, OUTN (total)
     - 16.3, 16.2
     - 35.5, 35.5
     - 35.5, 35.5
   * - S nodes of the 14 cells
     - 14.3 to 25.4
     - 33.8 to 34.4
     - 34.4 to 34.9

The earlier drawing's figures come from the core configuration of the
clean-clone CI run before the redraw (commit a90d7e4, 2026-12-20), the
redrawn core's from ``signoff sim signoff/core.toml core --corner tt`` before
the trims were drawn, and the last column from the same command on the core
with the trims (2026-12-20). TL and TR of each rail differ by 2.2 % (I) and
2.7 % (Q), where the earlier drawing's differed by 6 % and 17 %. The trims add
about 6 fF to each tail line, 0.5 to 0.8 fF more to TR than to TL. The remaining
couplings of about 1.5 fF between unlike rails come from the met4 risers
crossing the other rails. The core's wiring is 1,292 fF in all (1,075 fF
before the trims), and it holds 410 devices, 302 before the trims.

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
both LOs running. It is never a source of the tables. Every LO source starts
at its mean and every window opens 40 ns or more after the operating point,
once the LO buffers' release has settled, and a rail table whose code 0 and
code 7 magnitudes differ by more than 0.2 dB fails the run, since the two
differ only by the feedthrough.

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
steps of rail run I. The delay runs from the SCLK edge through the input
bridge, the decoder (RTL, with no delay of its own), the output bridge and
1 kohm into the cell drivers, then through the tail cells, quads and balun.
A burst starts with the wake envelope of rail run I, which wakes after an
active period and a sleep of 10 ns. A packet's sleep is longer, so the model
takes the wake from a shorter sleep than in use.

The noise is an estimate, because ngspice has no periodic noise analysis.
The output current noise of one tail cell, steered left into a quad parked
by its LO buffer, is integrated by .noise from 1 kHz to 1 MHz (the noise
bandwidth of a receiver that integrates over a 500 ns symbol) in two runs:
on the real bias, and on bias lines held at the same operating point by
noiseless sources. The second gives the cell's own noise, and the difference
in power gives the bias's share. The cells' own noise adds in power, seven
cells to a rail, along the rail's own axis. The bias moves all fourteen cells
together, so its share adds in amplitude and enters the burst as one common
change of both rails' tail current. At tt the bias's share is 17.6 dB above
the cell's own noise, and a rail's noise is -64.6 dBc of its full-code output
(model bench, extracted core, 2026-12-20). KLU is turned off for those runs
because it breaks .noise.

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
