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

RESULTS_TABLE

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
