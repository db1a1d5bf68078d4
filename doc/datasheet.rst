Calquad datasheet
=================

Calquad is a 2.44 GHz digital-to-RF I/Q modulator IP on SKY130 for the
transmitter of a duty-cycled radio. It takes two 3-bit codes, one a rail, on a
symbol clock and drives an off-chip 4:1 balun into 50 ohm. It runs from one
1.8 V supply and draws under 5 uA with EN low.

Description
-----------

Each rail (I and Q) is a double-balanced Gilbert quad whose tail is a signed
current DAC of seven cascoded unit cells. There is no RF transconductor. Each
cell steers its current to the quad's left or right pair, so code k gives the
rail a level of 2k - 7 units, from -7 to +7 in steps of 2. There is no code of
zero output. The two quads share their outputs, so the I and Q currents add on
the balun's primary. A binary-to-thermometer decoder registers both rails on
the same rising edge of SCLK. A beta-multiplier bias sets the current of every
tail cell and powers down with EN, and two LO buffers square up the external
LO for the quads.

::

   LOIP/LOIN --> [LO buffer I] --> [quad I] ==+== OUTP/OUTN ==> balun ==> 50 ohm
   LOQP/LOQN --> [LO buffer Q] --> [quad Q] ==+     (off chip, CT at VDD)
                                      ^ tail I    ^ tail Q
   SCLK, RST_N,  --> [decoder] --TI[6:0]--> [tail array I]
   DI[2:0], DQ[2:0]            --TQ[6:0]--> [tail array Q]
   EN --> [bias, start-up, power-down] --NBIAS, NCAS--> both tail arrays

The drawn core contains both tail arrays, with their cell drivers, and both
quads. The decoder is synthesised and routed with the kit's sky130hd standard
cells. The bias and the LO buffers are given as transistor netlists.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 36 40

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - Supply of every block. The balun's centre tap returns to the same rail.
   * - VSS
     - supply
     - 0 V
     - Ground.
   * - EN
     - input
     - CMOS, VDD
     - High to run. Low for sleep, with every bias line pulled to its rail.
   * - LOIP, LOIN
     - input
     - 2.44 GHz sine, AC-coupled on chip
     - I rail LO, differential.
   * - LOQP, LOQN
     - input
     - 2.44 GHz sine, AC-coupled on chip
     - Q rail LO, differential, leading the I rail LO by 90 degrees.
   * - SCLK
     - input
     - CMOS, VDD
     - Symbol clock. Both codes are registered on its rising edge.
   * - RST_N
     - input
     - CMOS, VDD
     - Asynchronous reset, active low. It sets both codes to 0 (level -7).
   * - DI[2:0], DQ[2:0]
     - input
     - CMOS, VDD
     - I and Q codes, unsigned binary, 0 to 7.
   * - TRI[5:0], TRQ[5:0]
     - input
     - CMOS, VDD, static
     - Carrier-feedthrough trim of each rail, offset binary, 0 to 63. Code c
       adds (2c - 64) It to the rail's tail difference (It about Iu/600), so
       32 is no trim. Held by the radio's register file (see Carrier
       feedthrough trim).
   * - OUTP, OUTN
     - output
     - open drain, about 0.2 V peak a side below VDD
     - RF current outputs to the balun primary. They must be returned to VDD
       through the primary.

The benches drive every input through 50 ohm. The logic inputs switch at
0.3 VDD and 0.7 VDD in the simulations, with 1 ns edges.

Recommended operating conditions
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 32 12 12 12 10 22

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply voltage, VDD
     - 1.62
     - 1.8
     - 1.98
     - V
     -
   * - Temperature
     - -20
     - 25
     - 85
     - C
     -
   * - LO frequency
     -
     - 2.44
     -
     - GHz
     - both rails, I and Q in quadrature
   * - LO drive at each LO pin from 50 ohm
     - 0.35
     - 0.4
     - 0.8
     - V peak
     - ``make lo-range``, extracted core
   * - SCLK frequency
     -
     -
     - 125
     - MHz
     - from the routed decoder's slack
   * - Balun primary load, differential
     -
     - 200
     -
     - ohm
     - centre tap at VDD

The typical LO drive is that of every sign-off bench, a 0.4 V peak sine at
each pin through 50 ohm, so 0.8 V peak differential. The LO input range is
the span of drives over which, at tt, ss_cold, ss_hot and ff_hot, both rails'
buffer lines cross at or above VDD/2 at the quad gates and the core's output
stays within 0.5 dB of its value at 0.4 V. The lower end is set at ss_cold
(curve below). At 0.3 V the lines there cross at 0.76 V, under VDD/2, so
both quad sides are off for part of each half period. At 0.8 V, the highest
drive swept, the output is 0.40 dB under its value at 0.4 V at ss_cold, so no
higher drive is specified. At 0.2 V the LO buffers at ss_cold stay in their
rest state, because the input is under the threshold of their LO activity
detector, and there is no output.

Electrical characteristics
--------------------------

The figures come from the sign-off of the clean-clone CI run (``make check``
on a fresh clone of commit 76b1b2e, 2026-12-20), which ends SIGNOFF PASS. The whole-circuit rows
run the decoder as RTL in co-simulation, the bias and both LO buffers as
schematic transistors, and the core as drawn and extracted with its wiring
capacitance. They are marked extracted core. Rows marked model come from the
complex-baseband model, whose tables are taken from transistor runs of the
same circuit at the same corner. The corners are these.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 20

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 25
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -20
     - high
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low

The 16 mismatch samples are taken at tt with fixed seeds. The core's own
configuration (rail_amplitude) runs the drawn core with the bias and both LO
buffers into 100 ohm from each output to VDD, at tt, ss_cold, ss_hot and
ff_hot.

.. include:: datasheet_values.rst

The power row is specified at tt only. At the other corners the same
measurement reads 12.7 mW at ss_cold, 11.7 mW at ss_hot and 19.0 mW at ff_hot
(CI run, extracted core).

The figures that move with the corner, from the same CI run:

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - Output power (dBm)
     - -3.40
     - -3.09
     - -5.03
     - -4.01
     - extracted core
   * - Wake-up (ns)
     - 49.6
     - 78.7
     - 60.2
     - 34.4
     - extracted core
   * - Wake-up after 100 ns of sleep (ns)
     - 47.1
     - 75.8
     - 57.4
     - 32.4
     - extracted core
   * - QPSK EVM at 2 Msym/s (%)
     - 0.47
     - 0.60
     - 0.53
     - 0.43
     - model (extracted core)
   * - Carrier feedthrough, four full-code states (dBc)
     - -81.5
     - -71.6
     - -75.2
     - -63.8
     - extracted core (model bench's check run)

The sleep row is the supply current of the transistor circuit at ff_hot with
EN low and the LO at rest. The decoder runs in co-simulation with no supply,
so the leakage of its standard cells is given after the table above as an
estimate.
The flow sums the leakage of every cell in the routed decoder's final
netlist, each at its leakiest input state, from the kit's ff_100C_1v95
Liberty (1.95 V, 100 C). That is the kit's ff library nearest ff_hot.
Leakage rises steeply with temperature and only slightly with supply, so its
15 C above ff_hot outweigh its 30 mV below, and the estimate errs high. The
fill and tap cells of the layout hold no transistors and are not in the
netlist.

Timing
------

Wake-up is measured from EN rising to the last time the carrier envelope is
outside 1 dB of its final value (rows wake and rewake). It is slowest at
ss_cold. At every corner a wake after an active period and 100 ns of sleep is
no slower than the first wake from the sleep operating point.

The decoder has a latency of one clock. A code present at DI and DQ when SCLK
rises appears on both rails together after that edge. The RF output then
follows a delay and a first-order step, fitted to the model bench's rail run
at each corner.

.. include:: datasheet_timing.rst

For the code step, minimum and maximum are over the four corners and typical
is tt. The delay is measured from SCLK crossing VDD/2 at its pin to the start
of the fitted step in the carrier at the 50 ohm load. In that simulation the
decoder is RTL in co-simulation and has no delay of its own. Its outputs
change when SCLK passes 0.7 VDD, 0.2 ns into the 1 ns edge, and reach each
cell driver through a bridge with 100 ps edges and 1 kohm, which stands for a
flip-flop's drive. The delay therefore contains that part of the clock edge,
the bridge, the cell drivers, the steering pairs, the quads and the balun
fixture. The routed decoder's own clock-to-output, from its timing reports,
is given in the table apart and is not in the simulated delay.

The routed decoder is timed at an 8 ns SCLK period with the data and the
reset changing 1 ns after the falling edge, 0.2 ns input edges, a 5 % derate
and the kit's parasitics, at the slow and fast Liberty corners. Each output
drives the static driver of one tail cell, which has no clock. The outputs
are therefore given 2 ns of output delay for setup, which leaves the driver
and the steering pair seven time constants of the code step before the next
edge, and none for hold. The decoder meets setup and hold at both corners
(rows flow_setup and flow_hold), and no pin exceeds the Liberty's limits on
slew, capacitance or fanout (row flow_violations), so SCLK is specified up to
125 MHz.

The setup, hold, recovery and removal times are the worst slack of each check
over both corners, referred to the pins. An input changes 5 ns after one
rising edge and 3 ns before the next, so a setup or recovery time is 3 ns
less the slack and a hold or removal time is 5 ns less the slack. Data
launched on the falling edge of SCLK, as in every bench, meets every check
with margin up to 125 MHz. The registers are static, so SCLK has no lower
limit.

Output balun
------------

The IP needs an off-chip 4:1 balun that presents 200 ohm differential at the
primary, with its centre tap at VDD, and drives the 50 ohm load from the
secondary. Every bench uses the lumped fixture below. Its series resistances
give each winding a Q of 10 at 2.44 GHz, and its values come from a
least-squares fit that includes 0.2 pF of core output capacitance a side.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12

   * - Element
     - Value
     - Unit
   * - Primary, each half (OUTP to CT, CT to OUTN)
     - 1.64
     - nH
   * - Series resistance of each primary half
     - 2.514
     - ohm
   * - Secondary
     - 2.87
     - nH
   * - Series resistance of the secondary
     - 4.400
     - ohm
   * - Coupling between every pair of windings
     - 0.8
     -
   * - Tuning capacitor across the primary
     - 0.42
     - pF
   * - Series capacitor, secondary to the load
     - 1.48
     - pF

At 2.44 GHz the fixture presents 200.8 - j2.9 ohm at the primary and loses
0.77 dB (``make balun``, an AC run of the fixture alone, 2026-12-20). The
output power figures are at the 50 ohm load and include this loss.

Carrier feedthrough trim
------------------------

Each rail has a static 6-bit trim of its carrier feedthrough. Code c on
TRI[5:0] or TRQ[5:0] adds (2c - 64) It to the rail's tail difference, with It
about Iu/600 (0.50 uA at tt). Code 32 adds nothing, and every bench holds both
trims there, so the electrical characteristics above are untrimmed. The I
trim moves the carrier along the I axis and the Q trim along the Q axis, with
a range of -39 dBc of the full-code output a side and steps near -70 dBc. The
64 levels are monotonic with a DNL of at most 0.28 It at every corner (trim_dc
bench, extracted core).

The codes are found once, at test, with the part at 25 C and 1.8 V, and held
in the radio's register file:

1. With both trims at 32, measure the carrier of the four full-code states
   (7,7), (7,0), (0,7) and (0,0) as the mean of their output phasors, F.
2. Measure it again with TRI at 48, and again with TRQ at 48. Each
   difference over 16 is that trim's gain a code, gI and gQ.
3. Solve F + gI dI + gQ dQ = 0 for real dI and dQ, measure the four
   roundings of (32 + dI, 32 + dQ) and keep the one with the least carrier.

The trim bench runs these steps on the extracted core. Its figures and those
of the 16 mismatch samples, and the codes held over temperature and supply,
are in the table below.

.. include:: trim_record.rst

Curves
------

Every plot but the LO input range is written by ``make datasheet`` from the
output of the CI run, and each names its run and source in its title.

.. image:: plots/codes.png

The rail tables of the model at tt (model bench, extracted core). Each rail is
stepped through its eight codes with the other rail's LO at rest, and each
phasor is referred to the LOIP source. The amplitude steps evenly through
zero between codes 3 and 4, where the phase turns by 180 degrees.

.. image:: plots/wake.png

The wake-up envelope of the tx bench at tt and at ss_cold, the slowest corner,
against the settled envelope of its reference run (CI run, extracted core).
The dotted lines mark the wake-up times.

.. image:: plots/qpsk.png

The model's QPSK burst at tt (model bench, extracted core), 1,000 random
symbols at 2 Msym/s with the tail noise estimate of -64.6 dBc a rail, most
of it the bias's share, which is common to both rails. Each
symbol is integrated over its 500 ns. The first symbol carries the wake-up
envelope, which gives its larger error.

.. image:: plots/spectrum.png

The spectrum of the same record (model bench, extracted core), as complex
baseband about the carrier, without noise. The DAC holds each symbol with no
pulse shaping, so the spectrum falls only as the square of the offset. The
record occupies 37.7 MHz (99 % of its power). The adjacent-channel level is
defined as the power in 2 MHz centred 4 MHz either side of the carrier over
the power in 2 MHz centred on it, and reads -17.55 dBc below and -17.47 dBc
above. For random data with square pulses the expected figures are 20.6 times
the symbol rate (41.1 MHz) and -17.4 dBc. The occupied bandwidth of one
record can differ from that by a few MHz, because the sidelobes are nearly
flat where 99 % of the power is reached. A system that needs a narrower
spectrum must filter after the balun.

.. image:: plots/pout_corners.png

The output power of the tx bench at each corner, with the core as schematic
transistors and as drawn and extracted. The schematic figures come from
``make schematic-tx`` (``signoff sim signoff/calquad.toml tx --schematic`` at
the four corners, 2026-12-20), and the extracted figures from the CI run. The
extracted core gives 0.21 to 0.31 dB more output than the schematic.

.. image:: plots/lo_range.png

The LO input range (``make lo-range``, core bench, extracted core,
2026-12-20): the crossing level of the lower rail's buffer lines and the
core's output against its value at 0.4 V, over drives of 0.2 to 0.8 V at tt,
ss_cold, ss_hot and ff_hot. The shaded span is the range given under recommended
operating conditions. Every point is tabled in the document LO input range,
which make lo-range writes with the plot.

Layout
------

.. image:: plots/core_layout.png

The core measures 106.2 um by 93.0 um (9,877 um^2). The 28 current-source
halves stand in one row with the I and Q cells interleaved about its centre,
so a linear gradient cancels within each rail and between the rails. The row
is split at its centre, and the gap holds the two trim arrays as mirror
images. The sources return to VSS through a bus on met1 and met2 below the
row, strapped to the met4 VSS pin, and every path of the tail current is sized
for the kit's DC current density at 90 C (design note, Current paths). VSS is
the met4 strap over the source row, VDD the met1 rail along the bottom edge,
OUTP and OUTN leave on met4 at the top edge, the LO lines enter on met2 at the
sides, and TI[6:0], TQ[6:0], TRI[5:0] and TRQ[5:0] enter on met3 at the bottom
edge. The core passes DRC, and LVS matches its 278 schematic devices (410
drawn, with the dummies and every copy of a trim source) and 36 ports. Its
extraction holds 1,292 fF of wiring capacitance (core configuration of the CI
run of 3ab17ab).

.. image:: plots/decoder_layout.png

The decoder is 50 um by 50 um with a 40 um by 40 um core, 14 flip-flops and
50 cells in all (CI run, routed decoder).

Planted faults
--------------

The sign-off applies each planted fault to a copy of the project and requires
the named check to fail. In the CI run every fault was caught.

.. list-table::
   :header-rows: 1
   :widths: 8 36 18 38

   * - Fault
     - Slip
     - Caught by
     - Figure with the fault (CI run)
   * - F1
     - The bias start-up injector's gate is tied to its source, so it never
       fires.
     - startup_high
     - The highest start over the reference reads 3.42 to 5.59 over the
       corners, against at most 1.05 (extracted core).
   * - F2
     - The Q rail's LO lines are crossed where they enter the core.
     - quadrature
     - The rail angle reads -89.94 degrees at tt, against 60 to 120, while
       model_agreement stays at 0.059 dB (model, extracted core).
   * - F3
     - One cascode gate strap lands on NBIAS in the layout, not on NCAS.
     - LVS of the core
     - NBIAS gains an nfet_01v8 gate and NCAS loses one.
   * - F4
     - The decoder's thermometer compare reads ``>=`` for ``>``.
     - logic_bench
     - 19,435 of the 20,067 cycles differ from the reference (RTL).

Open items
----------

Two crossed-corner items stay open in the project's pending list, which the
sign-off does not judge, and so does a figure of the sign-off command's RC
mode that is not in the layout. No specification row is open.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Item
     - State and best figure
   * - Tail current at crossed corners
     - The bias holds 7 Iu within 1.8 to 2.3 mA a rail at the four sign-off
       corners, but reads 3.04 mA at ss MOS with low R and C, -20 C, and
       1.66 mA at ff MOS with high R and C, 85 C, 1.62 V (bias bench,
       schematic). At eight such crossings the tx bench still sends every
       symbol, with output power from -6.39 to -1.12 dBm and wake-up within
       55 ns (``make extra_corners``, schematic, 2026-12-20).
   * - Cascode headroom at crossed corners
     - With the real LO buffers the cascode keeps 0.073 V or more over its
       saturation voltage at the four sign-off corners (0.073 V at ss_cold)
       and at seven of eight crossings, but leaves saturation by 0.011 V at
       the LO crossing at ss MOS with low R and C, -20 C, 1.62 V, where the
       tail carries 3.04 mA, against 0.05 V (``make headroom``, schematic,
       2026-12-20). No row fails with it.
   * - Carrier feedthrough with wire resistance
     - With the core extracted with resistance the four full-code states
       read -33.48 dBc against -68.69 dBc with capacitance only (``make
       rc-check``, tt, 2026-12-20, with the trims at 32). The sign-off command's RC mode places a
       quarter of each LO line's capacitance on one gate behind its lumped
       gate resistance, so both TL pairs lag about 2.7 ps. On Magic's own
       resistor network the 16 LO gate delays agree within 0.19 ps (design
       note, RC check).
