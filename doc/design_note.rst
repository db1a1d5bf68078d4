Calquad design note
===================

What Calquad is
---------------

Calquad is a 2.44 GHz digital-to-RF I/Q modulator IP on SKY130 at 1.8 V
(1.62-1.98 V, -20 to 85 C) for the transmitter of a duty-cycled medical
wearable radio. Each rail (I and Q) is a double-balanced Gilbert quad with no
RF transconductor: its tail is a signed 3-bit thermometer current DAC whose
seven cascoded unit cells each steer their current to the quad's left or right
pair as the data decide, so the rail's level runs from -7 to +7 units in steps
of 2. I and Q sum in current mode on a shared off-chip 4:1 balun.

Where it comes from
-------------------

The combined DAC-mixer is that of "A 90 nm CMOS Low-Power 60 GHz Transceiver
With Integrated Baseband Circuitry" (Section II, Figs. 2 and 3): a current DAC
acts directly as the tail of the switching quad, so the baseband never exists
as an analog voltage and no transconductor adds noise, power or distortion.
What changed for the 2.4 GHz ISM band, with this design's numbers:

Cascoded tail cells for SKY130's output resistance
   At 60 GHz in 90 nm a plain current source sufficed for a few codes. Here the
   quad's common source moves by tens of millivolts with the code and with the
   LO, and a single SKY130 nfet_01v8 at L = 0.5 has an output conductance of
   about 80 uS at 285 uA: the unit current would follow the code. Each unit
   cell stacks a current source (two nfet_01v8 W = 20 L = 0.5 halves, Vdsat
   0.12-0.17 V), a cascode (nfet_01v8 W = 20 L = 0.15) and an lvt steering pair
   in triode (W = 16, at most 50 mV across it). The block bench reads an INL of
   0.003 LSB at typical (schematic, bench/blocks/rail_tb.sp).

A lumped balun in place of stacked transformers
   At 2.44 GHz an on-chip transformer of useful Q would be larger than the
   whole core; the IP drives an off-chip lumped 4:1 balun (bench fixture
   bench/fixtures/balun.sp: coupling 0.8, Q = 10 windings, 200 ohm
   differential at the primary, 50 ohm load). Its .ac run
   (bench/balun_ac.sp, schematic of the fixture) gives zin = 200.8 - j2.9 ohm
   and an insertion loss of 0.77 dB.

1.8 V supply
   The stack under each output is output (at VDD, swinging about 0.2 V a
   side), quad switch, steering switch, cascode and current source. At
   1.62 V and -20 C (ss_cold) this leaves the quad's common source near
   0.56 V; the quad switches were widened from the plan's 14 um to 24 um (two
   12 um halves) because body effect lifts the lvt threshold to 0.69 V there
   (doc/failures.rst, T1).

A power-down path with fast-settling bias
   The radio sleeps between packets, so the bias must wake in well under the
   250 ns allowed and sleep under 5 uA. The bias is a beta multiplier that
   primes a Vgs/R reference; its NBIAS and NCAS legs (at least 53 uA each)
   drive the 14 tail gates and 14 cascode gates directly; EN low pulls every
   PMOS gate to VDD and every NMOS gate, the beta multiplier's own included, to
   VSS, so each wake starts from the same state. The LO buffers park their
   outputs complementary and clamp their inputs in sleep.

The blocks
----------

- bias (cells/bias.spice): beta multiplier with start-up injector, Vgs/R
  reference, cascoded PMOS mirrors, NBIAS from a replica of the unit source
  held at its Vds by a replica cascode, NCAS from a diode cascode on a
  res_high_po.
- lobuf (cells/lobuf.spice): per side, a MIM coupling capacitor, an lvt
  self-biased inverter with res_high_po feedback, three tapered inverters and
  a weak cross-coupled pair that keeps the two sides complementary; a small
  LO activity detector enables a push that sets the rest state (OUTP high,
  OUTN low) when EN is high and the LO is absent, so one side of each quad
  always conducts (doc/failures.rst, L9).
- tail_cell, tail_array (cells/): the unit cell and seven separate instances
  of it.
- quad (cells/quad.spice): four lvt switches, each as two W = 12 halves.
- core, calquad (cells/): the drawn core (both tail arrays and quads) and the
  top level with the estimated wire loads between the blocks.
- calquad_dec (rtl/calquad_dec.sv): binary to thermometer, both rails
  registered on one SCLK edge, asynchronous reset to code 0.

Figures are in the README's table, each with the run that made it.
