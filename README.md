# Calquad

Calquad is a 2.44 GHz digital-to-RF I/Q modulator IP on SKY130 (1.8 V,
1.62-1.98 V, -20 to 85 C) for the transmitter of a duty-cycled medical
wearable radio. Each rail, I and Q, is a double-balanced Gilbert quad with no
RF transconductor: its tail is a signed 3-bit thermometer current DAC of seven
cascoded unit cells, each steering its current to the quad's left or right
pair as the data decide (levels -7..+7 in steps of 2). The I and Q currents sum
on a shared off-chip 4:1 balun into 50 ohm. It is specified to deliver at
least -12 dBm at every corner, to wake within 250 ns and to sleep under 5 uA.
The integrator's reference is the [Calquad datasheet](doc/datasheet.rst).

```
 LOIP/LOIN --50R--> [lobuf I] --LOI_P/N-->  [quad I] ==OUTP/OUTN==> balun (ext) -> 50R
 LOQP/LOQN --50R--> [lobuf Q] --LOQ_P/N-->  [quad Q] ==        (CT at VDD, 200R diff)
                                              ^ TLI/TRI      ^ TLQ/TRQ
 SCLK,RST_N,DI[2:0],DQ[2:0] -> [decoder, SV] -TI[6:0]-> [tail array I]   [tail array Q] <-TQ[6:0]
 EN -> [bias: beta multiplier, start-up, power-down] -NBIAS,NCAS-> both tail arrays
 drawn core = both tail arrays (with their drivers) + both quads
```

## Results

Figures from one run of `.ci/run` (`make check`) on a clean clone of commit
82f226d with an empty HOME, 2026-12-20. The whole-circuit rows are judged
with the core drawn and extracted (capacitance) and the bias and LO buffers
as schematic transistors. Corners: tt (1.8 V, 25 C), ss_cold (1.62 V, -20 C,
R and C high), ss_hot (1.62 V, 85 C, R and C high) and ff_hot (1.98 V, 85 C,
R and C low), with 16 fixed-seed mismatch samples at tt. Both configurations,
the core's own and the whole circuit's, end SIGNOFF PASS. Every row of the
specification is met at every corner. What stays open (the crossed-corner
cases) is in signoff/pending. The [Calquad datasheet](doc/datasheet.rst)
tables the same run with minimum, typical and maximum.

| Row (specification) | Limit | tt | Worst | Status |
|---|---|---|---|---|
| Output power, both rails at full code, into 50 ohm | at least -12 dBm, extracted core | -3.40 dBm | -5.02 dBm at ss_hot | met, extracted core |
| Wake-up, enable to within 1 dB of the final envelope | at most 250 ns | 41.0 ns | 70.5 ns at ss_cold | met |
| Wake-up after an active period and 100 ns of sleep (rewake) | at most 250 ns | 39.3 ns | 69.3 ns at ss_cold | met |
| Sleep current, LO static | at most 5 uA at ff_hot | | 0.328 uA at ff_hot | met |
| Active power, full code | at most 19 mW at tt | 15.5 mW | (18.9 mW at ff_hot, no limit) | met |
| Amplitude INL over the eight codes | at most 0.4 LSB, 16 samples | | 0.040 LSB (sample 11) | met |
| I/Q gain imbalance | at most 0.5 dB, 16 samples | | 0.079 dB (sample 8) | met |
| Carrier feedthrough, untrimmed | at most -25 dBc, 16 samples | | -57.0 dBc (sample 2) | met |
| QPSK EVM at 2 Msym/s (stretch) | at most 8 %, model | 0.48 % | 6.79 % at ss_hot | met, model (extracted core) |
| Output power at typical (stretch) | at least -9 dBm, extracted core | -3.40 dBm | | met, extracted core |
| Function: QPSK symbols off their point | 0 | 0 | 0 at every corner | met |
| Start-up: tail current from a supply ramp, a wake and a re-wake over the reference | at least 0.95 | 1.000 | 1.000 | met |
| Start-up high: the same, the highest start | at most 1.05 | 1.000 | 1.000 | met |
| Stability: tail ripple over the last 200 ns | at most 1 % | 0.083 % | 0.103 % at ss_hot | met |
| Start-up release: injector current over the reference | at most 1 % | 1.4e-7 % | 7.0e-6 % at ff_hot | met |
| Core alone: the lower rail's full-code fundamental, 100 ohm a side (own row) | at least 260 mV, extracted core | 328.4 mV | 305.3 mV at ff_hot | met, extracted core (see below) |
| Model agreement: the model's full-code power against the transistors' | at most 1 dB | 0.059 dB | 0.089 dB at ff_hot | met, model against extracted core |
| Quadrature: angle of the Q rail's full-scale step over the I rail's (own row) | 60 to 120 degrees at tt | 90.02 degrees | | met, model (extracted core) |
| Logic bench: cycles that differ from the reference | 0 | 0 of 20,067 | | met, RTL |
| Logic reset: unknown output bits | 0 | 0 | | met, RTL |
| Flow: route DRC and antenna violations | 0 | 0 | | met, routed decoder |
| Flow: setup slack (recovery included), slow and fast corners, 5 % derate | at least 0 | | 1.762 ns (slow) | met, routed decoder |
| Flow: hold slack (removal included), slow and fast corners, 5 % derate | at least 0 | | 2.416 ns (fast) | met, routed decoder |

The faults are caught: F1 (the beta multiplier's start-up injector never
fires) lifts iref_ratio_max to 3.42-5.59 over the corners, F2 (the Q LO lines
crossed into the core) turns the model's iq_phase_deg to -89.99 degrees at tt
while pout_err stays at 0.059 dB, F3 (a cascode gate strap on NBIAS in the
layout) fails LVS of the core (NBIAS gains an nfet_01v8 gate and NCAS loses
one), and F4 (the decoder's thermometer compare `>=` for `>`) fails 19,435 of
the logic bench's 20,067 cycles.

The model's printed figures (model bench, extracted core): full-code power
-3.35 dBm from the tables against -3.41 dBm in the check run at tt (-5.32
against -5.25 dBm at ss_hot); a code step 1.69-1.96 ns after its SCLK edge
with a 233-277 ps time constant; wake_model_ns 38.9 ns at tt and 63.9 ns at
ss_cold; the tail noise an estimate of -72 dBc a rail. Its feedthrough reads
-56.8 dBc at tt and -63.7 dBc at ff_hot but -30.9 dBc at ss_cold and
-25.3 dBc at ss_hot, where the check run's four states give -37.1 and
-31.3 dBc (computed from the same run's tables with calquad.model): at the
slow corners the rails do not superpose for feedthrough (Design failures,
N3), and that sets the EVM there. The routed decoder is 50 x 50 um with 14
flip-flops and 50 cells in all.

Printed figures of the same run: LO at the quad gates, per-period high level
1.89 V at tt and 1.72 V at ss_hot, crossing 1.14 V at tt and 1.02 V at
ss_cold; 7 Iu = 2.21 mA a rail at tt, 2.20 at ss_cold, 1.82 at ss_hot and
2.13 at ff_hot (startup); sleep current after an active period 0.040 uA at tt
and 0.326 uA at ff_hot; over the 16 mismatch samples the INL in quadrature is
at most 0.056 LSB and the I/Q phase error -3.06 to +1.90 degrees. The balun
fixture alone gives zin = 200.8 - j2.9 ohm and 0.77 dB of insertion loss
(`make balun`, 2026-12-20).

The core's current paths were checked once with wire resistance (`make
rc-check`, 2026-12-20, tt): the current sources' VSS terminals sit 0.71 to
1.76 mV above VSS (at most 2 mV) and the core bench reads 328.93 mV against
328.40 mV capacitance-only (+0.16 %, within 1 %). The design note tables
each DC path against the kit's current density. The LO input range is 0.35
to 0.7 V peak at each pin from 50 ohm (`make lo-range`, tt, ss_cold and
ff_hot, extracted core, 2026-12-20).

## Schematic against the extracted core

The same testbenches with every block as schematic transistors (`make
schematic-tx`, that is `signoff sim signoff/calquad.toml tx --schematic` at
the four corners, 2026-12-20) against the clean-clone run above with the core
extracted. The core bench (signoff/core.toml) runs the core alone with the
bias, both LO buffers and the top level's estimated wire into 100 ohm a side;
its schematic figures come from `signoff sim signoff/core.toml core
--schematic` at each corner (2026-12-20).

| Corner | pout, schematic | pout, extracted | wake, schematic | wake, extracted | core amp_mv, schematic | core amp_mv, extracted |
|---|---|---|---|---|---|---|
| tt | -3.68 dBm | -3.40 dBm | 39.8 ns | 41.0 ns | 317.6 mV | 328.4 mV |
| ss_cold | -3.39 dBm | -3.08 dBm | 70.1 ns | 70.5 ns | 328.3 mV | 340.0 mV |
| ss_hot | -5.23 dBm | -5.02 dBm | 48.8 ns | 49.6 ns | | |
| ff_hot | -4.29 dBm | -4.01 dBm | 21.3 ns | 23.0 ns | 296.0 mV | 305.3 mV |

The extracted core gives 0.21-0.31 dB more output than the schematic, where
the earlier drawing gave 0.13-0.19 dB. Two likely causes, neither yet shown
by a run, are that Magic's junctions on the shared source and drain stripes
of the quads and steering pairs are smaller than the schematic's nf = 1
estimates, and that the redrawn common-source rails carry about half as much
capacitance again, which gives back more charge at each LO crossing (design
note, Output amplitude). The extracted wiring is 1,075 fF in all, with
35.5 fF on each output, 13.8-14.4 fF on each LO line and 55.7-59.6 fF on each
common-source rail. The core measures 106.2 um by 93.0 um (9,877 um^2).

![core layout](doc/plots/core_layout.png)

The picture is written by `.venv/bin/python layout/plot.py` from
build/gds/core.gds. The tx plots in doc/plots (tx_envelope.png,
tx_constellation.png) were written by `python -m calquad.plots` from the CI
run's tx at tt, and `make sim` writes the same from its own run. The
datasheet's plots are written by `make datasheet` from the CI run.

## Crossed corners

Each block's own bench was run once at crossings of the MOS, resistor and
capacitor corners, supply and temperature that the sign-off corners leave out
(schematic, Design failures C1 to C3). The LO buffer and every sleep current
met their budgets everywhere. The bias now wakes within 72.9 ns at every
crossing, against the block's 80 ns (bias bench, schematic). Its tail current leaves the 1.8-2.3 mA window where the MOS and
resistor corners do not offset (1.66 mA at ff, R/C high, 85 C, 1.62 V;
3.04 mA at ss, R/C low, -20 C), which stays open in signoff/pending.
`make extra_corners` runs the tx bench at eight such crossings and writes
doc/extra_corners.rst: every crossing sends its eight
symbols without error, with output power from -6.39 dBm (ff, R/C high, 85 C,
1.62 V) to -1.12 dBm (ss, R/C low, -20 C, 1.62 V) and wake-up within 55 ns
(schematic, 2026-12-20).

## Testbenches

Every whole-circuit testbench runs the real decoder (d_cosim), the bias, both
LO buffers and the core into the balun fixture and 50 ohm, with one VDD source
for the IP and the balun's centre tap. LO, SCLK, data and EN come through
50 ohm, logic with 1 ns edges, and RST_N is low from t = 0. Data are launched
on SCLK falling edges, and every window is placed from the SCLK rising edge
that captures its code. calquad/post.py reads each raw file, takes carrier
phasors by DFT over whole LO periods against the LOIP source, and prints the
figures. A run fails rather than print a stale figure.

| Testbench | Corners | Timeline (from t = 0) | Figures |
|---|---|---|---|
| tx | all four | from the sleep operating point: reset released at 5 ns, EN rises at 10 ns, code (0,0) to 270 ns; SCLK 20 MHz rising at 20 + 50k ns; eight QPSK symbols captured at 270, 320, ..., 620 ns: (7,7) (0,7) (0,0) (7,0) (0,0) (7,7) (7,0) (0,7); ends at 672 ns. Then a 50 ns reference run from the operating point with EN high and code (0,0) | pout_dbm, the lowest symbol power over 73 LO periods from 10 ns after its capture edge; wake_ns, from EN to the last time within 260 ns that the one-period envelope is outside 1 dB of the reference run's envelope (its last 73 periods), with symbols 3 and 5 within 0.1 dB of each other; power_mw over the eight symbols; symbol_errors: a symbol 45 degrees or 3 dB off after the best common rotation, every symbol when the least-squares rail fit s = a_I I + a_Q Q + c puts a_Q / a_I more than 3 dB or 45 degrees from Q leading I by 90 degrees, and any symbol whose count of high thermometer lines differs from its code; lo_high_v, lo_cross_v at the quad gates |
| rewake | all four | from the operating point with EN high, code (0,0); EN falls at 52 ns and rises at 152 ns; ends at 413 ns | wake_ns, within 260 ns, against the envelope of the 73 LO periods before EN falls |
| match | tt, 16 mismatch samples | from the operating point with EN high; SCLK 125 MHz; 17 codes captured at 16 + 8m ns: I = 0..7 with Q = 7, Q = 0..7 with I = 7, then (0,0); ends at 154 ns | phasors over the last 10 LO periods before the next capture edge: inl_lsb, inl_quad_lsb, gain_imb_db, ft_dbc, phase_err_deg |
| sleep | ff_hot | VDD ramps over 100 ns with EN low, LO at rest; 1 us | idd_ua, the mean supply current over the last 200 ns |
| startup | all four | LO at rest, code 0: (a) VDD ramps over 10 us with EN high, 11 us; (b) EN low for 1 us, then high, 4 us; (c) from the bias's operating point, 2 us; (d) as (c) with EN low from 1 to 2 us, 4 us | iref_ratio and iref_ratio_max, the lowest and highest tail current of (a), (b), (d) over (c); ripple_pct; inject_pct; itail_ma; idd_sleep_after_ua |
| model | all four | a command (calquad.modelbench) running four decks from bench/model one after another, each from the active operating point; SCLK 125 MHz rising at 8 + 8k ns, reset released at 5 ns. Rail run I, Q LO at rest, Q = 0: I = 7 from 8 ns, EN low from 46.5 to 56.5 ns, I = 0..7 captured at 160 + 8k ns; ends at 224.5 ns. Rail run Q, I LO at rest, I = 0: Q = 0..7 captured at 16 + 8k ns; ends at 80.5 ns. Check run: (7,7) (7,0) (0,7) (0,0) captured at 16, 24, 32, 40 ns; ends at 48.5 ns. Noise: .noise of one tail cell on the bias, 1 kHz to 1 MHz | the tables S_I[k], S_Q[k] over the last 10 LO periods before each next capture edge, referred to the programmed LOIP phase; pout_err_db, the model's full-code power against the check run's; iq_phase_deg; evm_pct over 1,000 QPSK symbols at 2 Msym/s; printed: pout_model_dbm, pout_check_dbm, ft_model_dbc, wake_model_ns (within 100 ns of EN against the 73 periods before it fell), step_delay_ps, step_tau_ps, noise_dbc, each run's simulated ns and minutes |
| logic | none | Icarus (bench/logic): RST_N high at 0 and low at 2 ns, held three cycles; the 64 code pairs, then 20,000 random cycles with random resets; data and reset change on falling SCLK edges (10 ns period) | failures, cycles whose outputs differ from a case table after a rising edge, or that do not hold over the falling edge; unknown, x or z output bits on every falling edge and 1 ns after each RST_N fall; cycles; cpu_minutes |
| flow | none | flow/run.sh: the stock sky130hd flow (slang front end, CORNERS = slow fast, 50 x 50 um die, 40 x 40 um core), then OpenSTA at each corner on the routed database with parasitics from the kit's max and min rules. SDC: SCLK 8 ns, DI, DQ and RST_N 1 ns after the falling edge, TI and TQ 2 ns output delay into 15 fF, derate 0.95 early and 1.05 late | violations (route DRC plus antenna), setup_slack_ns and hold_slack_ns, the worst over both corners with RST_N's recovery and removal; the script fails on an unconstrained endpoint or an infinite slack; cpu_minutes |
| core (signoff/core.toml) | tt, ss_cold, ff_hot | the drawn core with the bias and both LO buffers, 100 ohm from each output to VDD, from the operating point; code (7,7) to 36.5 ns, then (7,0); ends at 52.5 ns | amp_i_mv, amp_q_mv, each rail's full-code fundamental of v(OUTP) - v(OUTN); amp_mv, the lower; iq_phase_deg; lo_cross_i_v, lo_cross_q_v, the mean level at which each rail's LO lines cross, and lo_high_ip, lo_high_in, lo_high_qp, lo_high_qn, each line's share of the time above VDD/2, over the same windows (lo_cross_v and lo_high_min, the lowest) |
| drop (bench/rc/core_rc.toml, make rc-check only) | tt | the core extracted with wire resistance, with the bias and both LO buffers, EN high, code (7,7), LO at rest so that each quad carries its full tail; 4 ns from the operating point | drop_max_mv and drop_min_mv, the current sources' VSS terminals above VSS over the last 2 ns; drop_driver_max_mv and drop_driver_min_mv, the same for the cell drivers; idd_ma, which must be at least 3.6 mA (two tails at the bottom of their window), or the run fails |

tx, rewake, match and the model's decks run at a 15 ps maximum step with
reltol 3e-3. `make -j3 step-check` reruns tx, rewake and match against a
10 ps step with reltol 1e-3 (tx with a 90 ns reference run), match against
50 ns code steps, and tx and rewake against their longer timelines
(tx_wake300, a 300 ns wake window; rewake_sleep200, 200 ns of sleep and a
300 ns window). Its limits are
0.05 dB on output power and the match phasors, 0.3 degrees on the phasors and
2 ns on wake-up. Against the longer timelines (`signoff sim
signoff/calquad.toml tx tx_wake300 --corner tt --schematic` and the same for
rewake and rewake_sleep200, 2026-12-20) tx read 0.0003 dB and 0.000 ns, and
rewake 0.000 dB and -0.41 ns: after 100 ns of sleep the circuit woke 0.41 ns
sooner than after 200 ns, so at typical the shorter sleep is not the harder
case. Its run on the schematic at tt (2026-12-20) read 0.021 dB on
tx output power, 0.0 ns on tx and rewake wake-up, 0.029 and 0.021 dB on their
settled envelopes, and 0.047 dB and 0.10 degrees on the match phasors.

## CPU time

Elapsed minutes of each one-thread run in the last clean-clone run
(`.ci/run` on commit 4229694, 2026-12-20, eight cores, the sign-off on four
at once), as each deck prints it (the logic and flow commands print their own
CPU minutes) and `python -m calquad.cputime` tables it at the end of `make
check`. That run's figures are the same as those of the run on 82f226d above,
to the last digit of values.csv; the commit between them changed only the RC
check's reader and the README. A one-thread run's elapsed time bounds its CPU
time from above. The table leaves out four lines that cputime lists without a
time: they are the sign-off's own logs of the faults F1, F2, F3 and F4, whose
ngspice runs are counted in their rows (F3 runs no simulation).

| Runs | Count | Minutes each | Minutes in all |
|---|---|---|---|
| tx | 4 | 6.04-7.15 | 25.6 |
| rewake | 4 | 3.10-3.53 | 13.3 |
| match (mismatch samples) | 16 | 1.09-2.09 | 25.2 |
| startup | 4 | 1.38-1.60 | 5.9 |
| sleep | 1 | 0.11 | 0.1 |
| model (rail I, rail Q, check, noise at each corner) | 16 | 0.01-1.86 (2.71-2.95 a corner) | 11.2 |
| logic | 1 | 0.02 | 0.0 |
| flow (place and route, timing at two corners) | 1 | 1.64 | 1.6 |
| fault F1 (startup at every corner) | 4 | 0.93-1.48 | 5.0 |
| fault F2 (the model bench at tt) | 4 | 0.01-2.29 | 3.4 |
| fault F4 (logic) | 1 | 0.02 | 0.0 |
| core bench (signoff/core.toml) | 3 | 0.58-0.70 | 2.0 |
| core DRC, LVS, extraction, fault F3 (wall, from report.json) | | | 0.3 |
| In all | | | 93.7 |

The whole sign-off is within the 150 CPU-minutes and no run is over 15
minutes (the longest, tx at ff_hot, took 7.15), and the whole `.ci/run` took
28 minutes of wall time. The run on 82f226d, with the same decks on the same
machine, took 75.5 run-minutes (longest 5.50) and 23 minutes of wall time, so
the same run varies by about a quarter from one time to the next here. On a
machine about 2.1 times slower per run, as the one of an earlier clean-clone
run was (Design failures, X9), this run would come to about 160 to 200
CPU-minutes. On two cores (two runs at once) the 94 run-minutes come to about
55 minutes of wall time.

Targets outside CI, each run once (2026-12-20, rc-check and lo-range on the
final layout, on this machine with other runs beside it), in elapsed minutes
of their ngspice runs: `make rc-check` 8.7 (8.39 of them the core bench on the netlist with
resistance) and 0.4 for the capacitance-only core bench; `make lo-range`
16.9 over 27 points (the longest 0.81); `make schematic-tx` 16.8 over its
four corners (the longest 5.02).

## Commands

- `make sim`: the tx bench at typical on the extracted core (one bench at one
  corner) and its plots in doc/plots/. From a fresh clone it took 13.8 minutes
  on an otherwise idle machine (2026-12-20), 12.4 of them the tx run itself and
  the rest the Python environment, the decoder, the layout and its extraction.
- `make check`: what CI runs (`.ci/run` installs what it needs, then calls
  it). It builds the decoder and the core's layout, runs the tests (pytest),
  runs the sign-off on signoff/core.toml and signoff/calquad.toml, tables each
  run's time and prints signoff/pending.

- `make rc-check`: the core extracted with wire resistance, once, outside the
  sign-off: the core bench and the drop deck on it at typical, against the
  capacitance-only core bench (at most 2 mV from a current source's VSS
  terminal to VSS, and the core bench within 1 %).
- `make lo-range`: the core bench at LO drives of 0.2 to 0.8 V at tt, ss_cold
  and ff_hot (extracted core), its table in doc/lo_range.rst and its plot in
  doc/plots/lo_range.png.
- `make datasheet`: doc/datasheet_values.rst and the datasheet's plots from a
  finished sign-off in build/signoff (`make schematic-tx` first, for the
  schematic output power by corner).

Other targets: `make model` (the model bench at typical), `make logic` (the
decoder's logic bench), `make flow` (the decoder through the flow, and its
picture in doc/plots), `make -j3 step-check` (the coarse step and short
timelines against the fine and long ones),
`make extra_corners` (tx at the crossed corners), `make balun` (the
fixture's zin and loss), `make blocks` (each block's bench at typical),
`make layout`, `make rtl`, `make test`.

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`), besides ngspice 45 with XSPICE and Verilator support,
Icarus Verilog, Magic, Netgen, KLayout, Yosys (with read_slang), OpenROAD and
OpenROAD-flow-scripts at $FLOW_HOME with the kit at $PDK_ROOT, and Python 3
with venv (numpy, scipy, matplotlib and klayout from PyPI). `signoff run` ends
with one verdict line, and only SIGNOFF PASS is signed off. A sign-off item
that fails is listed in signoff/pending with its reason, and the run then
ends SIGNOFF OPEN. The list also holds the project's own open items (keys
with no colon), which the sign-off does not judge.

## Layout of the project

cells/ (one SPICE subcircuit a block), rtl/ (the decoder, SystemVerilog),
layout/ (the core's klayout.db script and its plot), bench/ (ngspice decks:
the whole-circuit benches tx, rewake, match, sleep, startup and the core
bench; model/ with the model bench's decks; logic/ with the decoder's Icarus
bench; rc/ with the RC check's configuration and drop deck; fixtures/ with the
balun; blocks/ with each block's own bench; the extra-corner runner), flow/ (the decoder's flow script, SDC and picture),
calquad/ (Python: raw reader, phasors, figures, post scripts, the model and
its bench, the flow's report reader, step check, CPU table, plots, the RC
check, the LO range and the datasheet's table and curves), tests/
(pytest; cases/ with hand-made raw files, faults/ with the planted faults), signoff/ (the configurations, the
copy of the locked limits, the pending list), doc/ (design note, design
review, failures, extra corners, LO range, datasheet, plots).
