# Calquad

Calquad is a 2.44 GHz digital-to-RF I/Q modulator IP on SKY130 for the
transmitter of a duty-cycled medical wearable radio. Each rail, I and Q, is a
double-balanced Gilbert quad with no RF transconductor: its tail is a signed
3-bit thermometer current DAC of seven cascoded unit cells, each steering its
current to the quad's left or right pair as the data decide (levels -7..+7 in
steps of 2). The I and Q currents sum on a shared off-chip 4:1 balun into
50 ohm. It delivers at least -12 dBm at every corner, wakes within 250 ns and
sleeps under 5 uA, from one 1.62-1.98 V supply at -20 to 85 C.

```
 LOIP/LOIN --50R--> [lobuf I] --LOI_P/N-->  [quad I] ==OUTP/OUTN==> balun (ext) -> 50R
 LOQP/LOQN --50R--> [lobuf Q] --LOQ_P/N-->  [quad Q] ==        (CT at VDD, 200R diff)
                                              ^ TLI/TRI      ^ TLQ/TRQ
 SCLK,RST_N,DI[2:0],DQ[2:0] -> [decoder, SV] -TI[6:0]-> [tail array I]   [tail array Q] <-TQ[6:0]
 TRI[5:0] -> [trim array I] -> TLI/TRI        TRQ[5:0] -> [trim array Q] -> TLQ/TRQ
 EN -> [bias: beta multiplier, start-up, power-down] -NBIAS,NCAS-> tail and trim arrays
 drawn core = both tail arrays (with their drivers) + both trim arrays + both quads
```

The integrator's reference is the [Calquad datasheet](doc/datasheet.rst). The
design is described in the [design note](doc/design_note.rst), its
verification (testbenches, step check, crossed corners, schematic against
extracted, CPU time) in [Calquad verification](doc/verification.rst), the
review findings in the [design review](doc/design_review.rst) and every
design failure in [Design failures](doc/failures.rst).

## Results

Figures from one run of `.ci/run` (`make check`) on a clean clone of commit
76b1b2e with an empty HOME, 2026-12-20, which ended SIGNOFF PASS on both
configurations with 435 tests passed. Both trims are held at code 32 (no
trim) in every bench but the trim bench, so the specification's rows are
untrimmed. The whole-circuit rows run the decoder
as RTL in co-simulation, the bias and both LO buffers as schematic
transistors, and the core as drawn and extracted (capacitance). Corners: tt
(1.8 V, 25 C), ss_cold (1.62 V, -20 C, R and C high), ss_hot (1.62 V, 85 C,
R and C high) and ff_hot (1.98 V, 85 C, R and C low), with 16 fixed-seed
mismatch samples at tt. Every row of the specification is met at every
corner.

| Row (specification) | Limit | tt | Worst | Source |
|---|---|---|---|---|
| Output power, both rails at full code, into 50 ohm | at least -12 dBm | -3.40 dBm | -5.03 dBm at ss_hot | extracted core |
| Wake-up, enable to within 1 dB of the final envelope | at most 250 ns | 49.6 ns | 78.7 ns at ss_cold | extracted core |
| Wake-up after activity and 100 ns of sleep (rewake) | at most 250 ns | 47.1 ns | 75.8 ns at ss_cold | extracted core |
| Sleep current, LO static | at most 5 uA at ff_hot | | 0.330 uA at ff_hot | extracted core; the decoder's cells add an estimated 0.572 uA |
| Active power, full code | at most 19 mW at tt | 15.7 mW | (19.0 mW at ff_hot, no limit) | extracted core |
| Amplitude INL over the eight codes | at most 0.4 LSB, 16 samples | | 0.039 LSB (sample 10) | extracted core |
| I/Q gain imbalance | at most 0.5 dB, 16 samples | | 0.087 dB (sample 13) | extracted core |
| Carrier feedthrough, untrimmed | at most -25 dBc, 16 samples | | -65.9 dBc (sample 7) | extracted core |
| QPSK EVM at 2 Msym/s (stretch) | at most 8 % | 0.47 % | 0.60 % at ss_cold | model (extracted core) |
| Output power at typical (stretch) | at least -9 dBm | -3.40 dBm | | extracted core |
| Function: QPSK symbols off their point | 0 | 0 | 0 at every corner | extracted core |
| Start-up, the lowest start over the reference | at least 0.95 | 1.000 | 1.000 | extracted core |
| Start-up high, the highest start | at most 1.05 | 1.000 | 1.000 | extracted core |
| Stability: tail ripple over the last 200 ns | at most 1 % | 0.053 % | 0.083 % at ss_hot | extracted core |
| Start-up release: injector over the reference | at most 1 % | 1.4e-7 % | 7.0e-6 % at ff_hot | extracted core |
| Model agreement on full-code power | at most 1 dB | 0.053 dB | 0.085 dB at ff_hot | model against extracted core |
| Quadrature of the model's rails (own row) | 60 to 120 degrees at tt | 89.93 degrees | | model (extracted core) |
| Core alone: the lower rail's full-code fundamental (own row) | at least 260 mV | 328.6 mV | 272.4 mV at ss_hot | extracted core |
| Trim: DNL of the 64 DC levels, either rail (own row) | at most 0.5 It | 0.107 It | 0.275 It at ss_cold | extracted core |
| Trim: feedthrough at the kept codes (own row) | at most -60 dBc at tt | -77.5 dBc (untrimmed -74.4, codes 32, 33) | | extracted core |
| Trim: gain a code against the rail's code step times It/Iu (own row) | 0.8 to 1.2 at tt | 0.905 (Q), 0.912 (I) | | extracted core |
| Trim: the kept codes at a 5 ps step against the sign-off step (own row) | at most -80 dBc at tt | -101.4 dBc | | extracted core |
| Trim: each rail moved 4 codes against 4 \|g\| (own row) | at most 10 % at tt | 0.50 % | | extracted core |
| Logic bench: cycles that differ from the reference | 0 | 0 of 20,067 | | RTL |
| Logic reset: unknown output bits | 0 | 0 | | RTL |
| Flow: route DRC, antenna and limit violations | 0 | 0 | | routed decoder |
| Flow: setup slack, slow and fast corners, 5 % derate | at least 0 | | 1.762 ns (slow) | routed decoder |
| Flow: hold slack, slow and fast corners, 5 % derate | at least 0 | | 0.416 ns (fast) | routed decoder |

The same run at each corner, for the figures that move with the corner:

| Figure | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|
| Output power (dBm) | -3.40 | -3.09 | -5.03 | -4.01 | extracted core |
| Wake-up (ns) | 49.6 | 78.7 | 60.2 | 34.4 | extracted core |
| Rewake (ns) | 47.1 | 75.8 | 57.4 | 32.4 | extracted core |
| QPSK EVM (%) | 0.47 | 0.60 | 0.53 | 0.43 | model (extracted core) |
| Model feedthrough, four full-code states (dBc) | -71.2 | -61.9 | -61.9 | -62.2 | model (extracted core) |
| Check run feedthrough, four full-code states (dBc) | -81.5 | -71.6 | -75.2 | -63.8 | extracted core |
| Model agreement (dB) | 0.053 | 0.015 | 0.012 | 0.085 | model against extracted core |
| Core bench feedthrough, four states, trims at 32 (dBc) | -68.7 | -68.8 | -68.4 | -66.9 | extracted core |
| Trim DNL (It) | 0.107 | 0.275 | 0.204 | 0.146 | extracted core |
| Trim search: untrimmed, then trimmed (dBc) | -74.4, -77.5 | -62.5, -87.8 | -64.6, -83.8 | -71.3, -81.3 | extracted core (tt this run, the others make trim-record) |
| Power (mW) | 15.7 | 12.7 | 11.7 | 19.0 | extracted core |

The trim's rows at the 16 mismatch samples are judged by `make trim-record`
(signoff/trim.toml, SIGNOFF PASS on 3ab17ab, extracted core), because the
sign-off's CPU budget has no room for them: trimmed -92.8 to -74.3 dBc
against at most -60, and held at -20 C with 1.98 V and at 85 C with 1.62 V
(tt process, the codes found at 25 C and 1.8 V) -68.7 to -64.2 dBc against at
most -50. The kept codes were 32 or 33 on both rails at every sample, and 29
to 33 over the corners. Each sample is in the datasheet (Carrier feedthrough
trim).

The planted faults are caught in the same run: F1 (the start-up injector
never fires) lifts iref_ratio_max to 3.40-5.57 over the corners, F2 (the Q LO
lines crossed into the core) turns the model's iq_phase_deg to -90.05 degrees
at tt while pout_err stays at 0.051 dB, F3 (a cascode gate strap on NBIAS in
the layout) fails LVS of the core, and F4 (the decoder's compare `>=` for
`>`) fails 19,435 of the logic bench's 20,067 cycles, and F5 (the Q trim's
cascode gates on VSS, in the netlist and the layout) drops trim_gain to
0.005. The sign-off took 158.1 minutes of one-thread runs, 8.1 over the
150 that the project allows, the longest 10.90 (tx at ff_hot), and `.ci/run`
50.9 minutes of wall time on eight cores (Calquad verification, CPU time;
Design failures, X12).

The CPU budget is the one rule this release misses. What stays open is in
signoff/pending, which CI prints: the tail current and
the cascode's headroom at the one crossed corner where the MOS and resistor
corners do not offset, and the RC check's feedthrough, which comes from how
the sign-off command places capacitance in its RC mode (a 'tool:' item, with
the project's own gate-delay check beside it).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 V | Supply of every block; the balun's centre tap returns to VDD |
| EN | input | CMOS, VDD | High to run, low to sleep with every bias line at its rail |
| LOIP, LOIN | input | 2.44 GHz sine, 0.35 to 0.8 V peak from 50 ohm, AC-coupled on chip | I rail LO, differential |
| LOQP, LOQN | input | as LOIP, LOIN | Q rail LO, leading I by 90 degrees |
| SCLK | input | CMOS, VDD, up to 125 MHz | Symbol clock; both codes are registered on its rising edge |
| RST_N | input | CMOS, VDD | Asynchronous reset, active low; both rails to code 0 |
| DI[2:0], DQ[2:0] | input | CMOS, VDD | I and Q codes k = 0..7, level 2k - 7 |
| TRI[5:0], TRQ[5:0] | input | CMOS, VDD, static | Carrier-feedthrough trim c = 0..63 of each rail, (2c - 64) It with It about Iu/600; 32 is no trim |
| OUTP, OUTN | output | open drain, about 0.2 V peak a side below VDD | RF current outputs to the balun primary |

## Commands

- `make check`: what CI runs (`.ci/run` installs what it needs, then calls
  it). It builds the decoder and the core's layout, runs the tests (pytest),
  runs the sign-off on signoff/core.toml and signoff/calquad.toml, tables each
  run's time and prints signoff/pending.
- `make sim`: the tx bench at typical on the extracted core (one bench at one
  corner) and its plots in doc/plots/.
- `make rc-check`: the core extracted with wire resistance, outside the
  sign-off: the LO delay to each quad gate on Magic's own RC network, the
  current sources' drop to VSS, and each rail of the core bench against its
  capacitance-only figure.
- `make headroom`: the tail stack's margin over Vdsat with the real LO
  buffers, at the four sign-off corners and eight crossings (schematic).
- `make lo-range`: the core bench at LO drives of 0.2 to 0.8 V at the four
  corners, into doc/lo_range.rst.
- `make trim-record`: the trim search at the four corners and the sign-off
  of the trim's rows at the 16 mismatch samples with the codes held over
  temperature and supply (signoff/trim.toml), into doc/trim_record.rst.
- `make datasheet`: the datasheet's tables and plots from a finished
  sign-off in build/signoff (`make schematic-tx` first).

Other targets: `make model`, `make logic`, `make flow`, `make -j3
step-check`, `make extra_corners`, `make schematic-tx`, `make balun`, `make
blocks`, `make layout`, `make rtl`, `make test`.

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`), besides ngspice 45 with XSPICE and Verilator support,
Icarus Verilog, Magic, Netgen, KLayout, Yosys (with read_slang), OpenROAD and
OpenROAD-flow-scripts at $FLOW_HOME with the kit at $PDK_ROOT, and Python 3
with venv (numpy, scipy, matplotlib and klayout from PyPI). `signoff run`
ends with one verdict line, and only SIGNOFF PASS is signed off. A sign-off
item that fails is listed in signoff/pending with its reason, and the run then
ends SIGNOFF OPEN. The list also holds the project's own open items (keys
with no colon), which the sign-off does not judge.

## Layout of the project

cells/ (one SPICE subcircuit a block), rtl/ (the decoder, SystemVerilog),
layout/ (the core's klayout.db script and its plot), bench/ (ngspice decks:
the whole-circuit benches tx, rewake, match, sleep, startup, headroom, the
core bench, the trim bench's circuit and the trim's DC deck; common/ with the
LO, load, decoder and trim-pin parts; model/ with the model bench's decks; logic/ with the decoder's
Icarus bench; rc/ with the RC check's configuration, Magic script and decks;
fixtures/ with the balun; blocks/ with each block's own bench; the
extra-corner runner), flow/ (the decoder's flow script, SDC and picture),
calquad/ (Python: raw reader, phasors, figures, post scripts, the model and
its bench, the flow's report reader, step check, CPU table, plots, the RC
check, the LO range, the trim's solve, bench and record, and the datasheet's
tables and curves), tests/ (pytest;
cases/ with hand-made inputs, faults/ with the planted faults), signoff/ (the
configurations, the copy of the locked limits, the pending list), doc/
(design note, design review, failures, verification, extra corners, headroom
corners, LO range, trim record, datasheet, plots).
