# Calquad

Calquad is a 2.44 GHz digital-to-RF I/Q modulator IP on SKY130 (1.8 V,
1.62-1.98 V, -20 to 85 C) for the transmitter of a duty-cycled medical
wearable radio. Each rail, I and Q, is a double-balanced Gilbert quad with no
RF transconductor: its tail is a signed 3-bit thermometer current DAC of seven
cascoded unit cells, each steering its current to the quad's left or right
pair as the data decide (levels -7..+7 in steps of 2). The I and Q currents sum
on a shared off-chip 4:1 balun into 50 ohm. It is specified to deliver at
least -12 dBm at every corner, to wake within 250 ns and to sleep under 5 uA.

```
 LOIP/LOIN --50R--> [lobuf I] --LOI_P/N-->  [quad I] ==OUTP/OUTN==> balun (ext) -> 50R
 LOQP/LOQN --50R--> [lobuf Q] --LOQ_P/N-->  [quad Q] ==        (CT at VDD, 200R diff)
                                              ^ TLI/TRI      ^ TLQ/TRQ
 SCLK,RST_N,DI[2:0],DQ[2:0] -> [decoder, SV] -TI[6:0]-> [tail array I]   [tail array Q] <-TQ[6:0]
 EN -> [bias: beta multiplier, start-up, power-down] -NBIAS,NCAS-> both tail arrays
 drawn core = both tail arrays (with their drivers) + both quads
```

## Results

Figures from `signoff sim` runs of the whole-circuit benches on the
schematic (every block as transistors; nothing is drawn or extracted yet), on
2026-12-19; the run folders are build/signoff/calquad.sim.BENCH/. The CI run
(`make check`) measures every row again at every corner; its table is left in
build/signoff/calquad/spec/table.md.

| Row (specification) | Limit | Typical (tt) | Worst corner | Run |
|---|---|---|---|---|
| Output power, both rails at full code, into 50 ohm | >= -12 dBm (extracted core) | -3.64 dBm | -5.15 dBm at ss_hot | tx, schematic (corners: first-cut LO buffer) |
| Wake-up to within 1 dB of the final envelope | <= 250 ns | 60.7 ns (re-wake 59.4 ns) | 107.8 ns at ss_cold | tx, schematic |
| Sleep current, LO static, ff_hot | <= 5 uA | | 0.315 uA at ff_hot | sleep, schematic |
| Active power, full code, typical | <= 19 mW | 14.8 mW | (17.9 mW at ff_hot, no limit) | tx, schematic |
| Amplitude INL over the eight codes, mismatch | <= 0.4 LSB | 0.026 LSB (2 samples) | | match, schematic, 2 of 16 samples |
| I/Q gain imbalance, mismatch | <= 0.5 dB | 0.018 dB (2 samples) | | match, schematic, 2 of 16 samples |
| Carrier feedthrough, untrimmed, mismatch | <= -25 dBc | -67.9 dBc (2 samples) | | match, schematic, 2 of 16 samples |
| QPSK symbols off their point (function) | 0 | 0 | 0 at every corner | tx, schematic |
| Start-up: tail current from zero, sleep, re-wake over the reference | >= 0.95 | 1.000 | | startup, schematic |
| Start-up ripple, last 200 ns | <= 1 % | 0.003 % | | startup, schematic |
| Start-up injector current at the end over the reference | <= 1 % | 1.4e-7 % | | startup, schematic |
| Model agreement, QPSK EVM (stretch), logic bench, reset test, flow | see signoff/pending | not built | | |

Printed figures (tt, schematic): LO at the quad gates 1.91 V high (per-period
maximum, with overshoot), crossing 1.16 V (ss_cold: 1.74 V and 1.06 V);
7 Iu = 2.23 mA a rail at tt (startup); sleep current after an active period
0.036 uA (startup case (d), tt); INL in quadrature 0.03 LSB. The tx runs at
ss_cold, ss_hot and ff_hot used the first cut of the LO buffer (before its
rest-state circuit); the tt figures are from the present one except tx at tt.

Other records (schematic, tt):

- Balun fixture alone (bench/balun_ac.sp, `make balun`): zin = 200.8 - j2.9
  ohm, insertion loss 0.77 dB.
- Code step: the match bench's 10 ns steps against 50 ns steps
  (`make step-check`): the seventeen phasors agree to 0.0042 dB and 0.03
  degrees (the plan asks 0.05 dB).
- Power split against the plan's budget (block benches, tt): tail DACs
  2 x 2.26 mA x 1.8 V = 8.1 mW (budget 7.2: the bias centres typical at
  2.26 mA, doc/failures.rst B7), LO buffers 2 x 2.99 mW = 6.0 mW (budget 9),
  bias 0.52 mW (budget 0.6); the whole circuit draws 14.8 mW (tx, budget 17,
  limit 19).
- CPU minutes a run (one thread; wall time of a single run on this machine):
  tx 20-22 at ss_cold, ss_hot, ff_hot with the options klu and xtrtol=7
  (32.7 at tt before them); match 4.0-4.6 a sample (16 samples: about 70);
  startup 2.7; sleep 0.2; match50 18 (not in CI). A CI run holds tx at four
  corners, match 16 samples, startup at four corners, sleep, and the faults
  F1 (startup at four corners) and F2 (tx at tt): about 210 CPU-minutes, over
  the plan's 150, and the tx run is twice the plan's 10 minutes.

## Commands

- `make sim`: the tx bench at typical (one bench at one corner), and its
  plots in doc/plots/.
- `make check`: what CI runs (`.ci/run` installs what it needs, then calls
  it): builds the decoder, runs the tests (pytest), runs the sign-off on
  signoff/calquad.toml and prints signoff/pending.

Other targets: `make balun` (the fixture's zin and loss), `make step-check`
(the match bench's 10 ns code step against 50 ns steps), `make rtl`,
`make test`.

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`), besides ngspice 45 with XSPICE and Verilator support,
Icarus Verilog and Python 3 with venv. `signoff run` ends with one verdict
line; only SIGNOFF PASS is signed off. Until every row is met it ends SIGNOFF
OPEN, with each open item listed in signoff/pending and its reason.

## Layout of the project

cells/ (one SPICE subcircuit a block), rtl/ (the decoder, SystemVerilog),
bench/ (ngspice decks: the whole-circuit benches tx, match, sleep, startup;
fixtures/ with the balun; blocks/ with each block's own bench), calquad/
(Python: raw reader, phasors, figures, post scripts, plots), tests/ (pytest;
cases/ with hand-made raw files, faults/ with the planted faults), signoff/
(the configuration, the copy of the locked limits, the pending list), doc/
(design note, design review, failures, plots).
