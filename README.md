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

Figures from one run of `make check` (`signoff run signoff/calquad.toml`) on
a clean clone, 2026-12-19, on the schematic: every block as transistors,
nothing drawn or extracted yet. Corners: tt (1.8 V, 25 C), ss_cold (1.62 V,
-20 C, R and C high), ss_hot (1.62 V, 85 C, R and C high), ff_hot (1.98 V,
85 C, R and C low); mismatch: 16 fixed-seed samples at tt. Verdict SIGNOFF
OPEN: every measured row is met; what is open is in signoff/pending.

| Row (specification) | Limit | Typical (tt) | Worst | Status |
|---|---|---|---|---|
| Output power, both rails at full code, into 50 ohm | >= -12 dBm, extracted core | -3.67 dBm | -5.21 dBm at ss_hot | met on the schematic |
| Wake-up, enable to within 1 dB of the final envelope (worse of the wake and the re-wake) | <= 250 ns | 60.7 ns | 107.8 ns at ss_cold | met |
| Sleep current, LO static | <= 5 uA at ff_hot | | 0.315 uA at ff_hot | met |
| Active power, full code | <= 19 mW at tt | 14.9 mW | (18.0 mW at ff_hot, no limit) | met |
| Amplitude INL over the eight codes | <= 0.4 LSB, 16 samples | | 0.031 LSB (sample 8) | met |
| I/Q gain imbalance | <= 0.5 dB, 16 samples | | 0.062 dB (sample 1) | met |
| Carrier feedthrough, untrimmed | <= -25 dBc, 16 samples | | -63.1 dBc (sample 12) | met |
| QPSK EVM at 2 Msym/s (stretch) | <= 8 %, model | | | model not built |
| Output power at typical (stretch) | >= -9 dBm, extracted core | -3.67 dBm | | met on the schematic |
| Function: QPSK symbols off their point | 0 | 0 | 0 at every corner | met |
| Start-up: tail current from a supply ramp, a wake and a re-wake over the reference | >= 0.95 | 1.000 | 1.000 | met |
| Stability: tail ripple over the last 200 ns | <= 1 % | 0.003 % | 0.005 % at ss_hot | met |
| Start-up release: injector current over the reference | <= 1 % | 1.4e-7 % | 7.0e-6 % at ff_hot | met |
| Model agreement; logic bench and reset; flow violations, setup, hold | | | | not built (signoff/pending) |

Printed figures of the same run: LO at the quad gates, per-period high level
1.91 V at tt (with overshoot), 1.73 V at ss_hot; LO crossing 1.17 V at tt,
1.08 V at ss_cold (the plan asks VDD/2); 7 Iu = 2.23 mA a rail at tt, 2.23 at
ss_cold, 1.84 at ss_hot, 2.13 at ff_hot (startup); sleep current after an
active period 0.036 uA at tt, 0.317 uA at ff_hot (startup case (d)); the
re-wake after the burst 59.4 ns at tt, 105.7 ns at ss_cold; over the 16
mismatch samples (match post logs) INL in quadrature (AM-PM) at most
0.034 LSB and the I/Q phase error -1.86 to +1.55 degrees.

Other records (schematic, tt):

- Balun fixture alone (bench/balun_ac.sp, `make balun`): zin = 200.8 - j2.9
  ohm, insertion loss 0.77 dB.
- Code step: the match bench's 10 ns steps against 50 ns steps
  (`make step-check`, a `signoff sim` run): the seventeen phasors agree to
  0.0042 dB and 0.03 degrees (the plan asks 0.05 dB).
- Power split against the plan's budget (block benches, tt): tail DACs
  2 x 2.26 mA x 1.8 V = 8.1 mW (budget 7.2: the bias centres typical at
  2.26 mA, doc/failures.rst B7), LO buffers 2 x 3.30 mW = 6.6 mW into the quad load (budget 9),
  bias 0.52 mW (budget 0.6); the whole circuit 14.9 mW (tx; budget 17,
  limit 19).
- CPU minutes a run, one thread, in the CI run above with eight runs side by
  side on eight cores: tx 27-30 at each corner; match 4.6-5.4 a sample (82
  for the 16); startup 2.4; sleep 0.2. With fewer runs side by side tx took
  20-22 (`signoff sim`, three corners at once). A CI run holds about 245
  CPU-minutes (the fault F2 reruns tx at tt, F1 startup at four corners) and
  took about an hour on eight cores: over the plan's 150 CPU-minutes, and tx
  is about three times the plan's 10 minutes (doc/failures.rst X5).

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
