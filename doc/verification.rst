Calquad verification
====================

Calquad is verified by ngspice transients of its transistor netlists, run by
the project's sign-off command on two configurations. signoff/calquad.toml
holds every row of the specification and the project's own rows, with the
whole circuit (decoder, bias, both LO buffers and the drawn core) into the
balun fixture and 50 ohm. signoff/core.toml holds the drawn core alone, with
its DRC, LVS and one amplitude row. Only a run whose last line is SIGNOFF PASS
is signed off. The figures of the last clean-clone run are in the README and,
with minimum, typical and maximum, in the Calquad datasheet.

Testbenches
-----------

Every whole-circuit testbench runs the real decoder (d_cosim), the bias, both
LO buffers and the core into the balun fixture and 50 ohm, with one VDD source
for the IP and the balun's centre tap. LO, SCLK, data and EN come through
50 ohm, logic with 1 ns edges, and RST_N is low from t = 0. Every LO source
starts at its mean (the I sources are sines of phase 0 and 180 from t = 0,
the Q sources the same delayed by three quarter periods), so the operating
point charges no coupling capacitor with an offset. The LO buffer's own bench
starts its sines from zero as well, and the rail bench drives the quad gates
directly with square waves, so there is no coupling capacitor to charge. After the operating point
the LO buffers' release settles within 0.004 dB by 40 ns at ss_hot, the
slowest corner, so no window of a run that starts at its operating point
opens before 40 ns. Data are launched on SCLK falling edges, and every window
is placed from the SCLK rising edge that captures its code. calquad/post.py
reads each raw file, takes carrier phasors by DFT over whole LO periods
against the LOIP source, and prints the figures. A run fails rather than
print a stale figure.

.. list-table::
   :header-rows: 1
   :widths: 10 10 40 40

   * - Testbench
     - Corners
     - Timeline (from t = 0)
     - Figures
   * - tx
     - all four
     - from the sleep operating point: reset released at 5 ns, EN rises at
       10 ns, code (0,0) to 270 ns; SCLK 20 MHz rising at 20 + 50k ns; eight
       QPSK symbols captured at 270, 320, ..., 620 ns: (7,7) (0,7) (0,0)
       (7,0) (0,0) (7,7) (7,0) (0,7); ends at 672 ns. Then an 80 ns
       reference run from the operating point with EN high and code (0,0)
     - pout_dbm, the lowest symbol power over 73 LO periods from 10 ns after
       its capture edge; wake_ns, from EN to the last time within 260 ns
       that the one-period envelope is outside 1 dB of the reference run's
       envelope (its last 73 periods, from 50 ns); symbols 3 and 5, both
       (0,0), must each be within 0.1 dB of that envelope or the run fails;
       power_mw over the eight symbols; symbol_errors: a symbol 45 degrees
       or 3 dB off after the best common rotation, every symbol when the
       least-squares rail fit s = a_I I + a_Q Q + c puts a_Q / a_I more than
       3 dB or 45 degrees from Q leading I by 90 degrees, and any symbol
       whose count of high thermometer lines differs from its code;
       lo_high_v, lo_cross_v at the quad gates
   * - rewake
     - all four
     - from the operating point with EN high, code (0,0); EN falls at 76 ns
       and rises at 176 ns; ends at 437 ns
     - wake_ns, within 260 ns, against the envelope of the 73 LO periods
       before EN falls
   * - match
     - tt, 16 mismatch samples
     - from the operating point with EN high; SCLK 125 MHz; 17 codes
       captured at 40 + 8m ns: I = 0..7 with Q = 7, Q = 0..7 with I = 7,
       then (0,0); ends at 178 ns
     - phasors over the last 10 LO periods before the next capture edge:
       inl_lsb, inl_quad_lsb, gain_imb_db, ft_dbc, phase_err_deg
   * - sleep
     - ff_hot
     - VDD ramps over 100 ns with EN low, LO at rest, reset held; 1 us
     - idd_ua, the mean supply current over the last 200 ns, where every
       thermometer line must be low and at its rail
   * - startup
     - all four
     - LO at rest, reset held: (a) VDD ramps over 10 us with EN high, 11 us;
       (b) EN low for 1 us, then high, 4 us; (c) from the bias's operating
       point, 2 us; (d) as (c) with EN low from 1 to 2 us, 4 us
     - iref_ratio and iref_ratio_max, the lowest and highest tail current of
       (a), (b), (d) over (c); the run fails when (c) carries under 0.9 mA a
       rail (half of the tail window's lower bound); ripple_pct; inject_pct;
       itail_ma; idd_sleep_after_ua
   * - model
     - all four
     - a command (calquad.modelbench) running five decks from bench/model
       one after another, each from the active operating point; SCLK
       125 MHz rising at 8 + 8k ns, reset released at 5 ns. Rail run I, Q LO
       at rest, Q = 0: I = 7 from 8 ns, EN low from 70.5 to 80.5 ns,
       I = 0..7 captured at 184 + 8k ns; ends at 248.5 ns. Rail run Q, I LO
       at rest, I = 0: Q = 0..7 captured at 40 + 8k ns; ends at 104.5 ns.
       Check run: (7,7) (7,0) (0,7) (0,0) captured at 40, 48, 56, 64 ns;
       ends at 72.5 ns. Noise: .noise of one tail cell on the real bias and
       on held bias lines, 1 kHz to 1 MHz
     - the tables S_I[k], S_Q[k] over the last 10 LO periods before each
       next capture edge, referred to the programmed LOIP phase; the run
       fails when a table's code 0 and code 7 differ by more than 0.2 dB;
       pout_err_db, the model's full-code power against the check run's;
       iq_phase_deg; evm_pct over 1,000 QPSK symbols at 2 Msym/s; printed:
       pout_model_dbm, pout_check_dbm, ft_model_dbc, ft_check_dbc,
       wake_model_ns (within 100 ns of EN against the 73 periods before it
       fell), step_delay_ps, step_tau_ps, noise_own_dbc, noise_bias_dbc,
       noise_dbc, each run's simulated ns and minutes
   * - logic
     - none
     - Icarus (bench/logic): RST_N high at 0 and low at 2 ns, held three
       cycles; the 64 code pairs, then 20,000 random cycles with random
       resets; data and reset change on falling SCLK edges (10 ns period)
     - failures, cycles whose outputs differ from a case table after a
       rising edge, or that do not hold over the falling edge; unknown, x or
       z output bits on every falling edge and 1 ns after each RST_N fall
   * - flow
     - none
     - flow/run.sh: the stock sky130hd flow (slang front end, CORNERS = slow
       fast, 50 x 50 um die, 40 x 40 um core), then OpenSTA at each corner
       on the routed database with parasitics from the kit's max and min
       rules. SDC: SCLK 8 ns, DI, DQ and RST_N 1 ns after the falling edge,
       TI and TQ output delay -max 2 ns and -min 0 into 15 fF, derate 0.95
       early and 1.05 late
     - violations (route DRC, antenna, and max slew, capacitance and fanout
       violators), setup_slack_ns and hold_slack_ns, the worst over both
       corners with RST_N's recovery and removal; the script fails on an
       unconstrained endpoint, an infinite slack or a report section it
       cannot read; printed: di_setup_ns, di_hold_ns, rst_recovery_ns,
       rst_removal_ns, clk_to_out_min_ns, clk_to_out_max_ns and
       decoder_leak_ua, the routed decoder's leakage summed from the kit's
       ff_100C_1v95 Liberty (an estimate for the sleep row, since d_cosim
       has no supply)
   * - core (signoff/core.toml)
     - tt, ss_cold, ss_hot, ff_hot
     - the drawn core with the bias and both LO buffers, 100 ohm from each
       output to VDD, from the operating point; codes (7,7), (7,0), (0,7)
       and (0,0), each read over 20 LO periods from 40, 52, 64 and 76 ns;
       ends at 84.5 ns
     - amp_i_mv and amp_q_mv, each rail's full-code fundamental of v(OUTP) -
       v(OUTN) from the four states; amp_mv, the lower; iq_phase_deg;
       ft_dbc, the four states' mean over their mean magnitude;
       lo_cross_i_v, lo_cross_q_v, the mean level at which each rail's LO
       lines cross, and each line's share of the time above VDD/2
   * - headroom (make headroom)
     - tt, ss_cold, ss_hot, ff_hot and eight crossings, schematic
     - the whole top level at code (7,7) through 1 kohm, with the balun,
       from the operating point; read over 20 LO periods from 40 ns
     - cas_margin_v and src_margin_v, the least margin of the cascode and of
       the current source over its Vdsat in the end cells of both rails,
       taken point by point; cas_vds_min_v
   * - trim (signoff/core.toml)
     - tt
     - the core bench's circuit; every run opens with six states cycling
       through the four full-code states and one more, unread, then reads
       groups of the four states, each state 15 LO periods long and read over
       its last 12, with one unread state before each group. Search run:
       (32, 32), then TRI at 48, then TRQ at 48 (129 ns). Roundings run: the
       four roundings of the solution, then the floor rounding with TRI and
       with TRQ 4 codes up (221 ns). Then the kept codes at a 5 ps step and
       reltol 1e-4 (68 ns)
     - ft_untrimmed_dbc; trim_gain_i, trim_gain_q and trim_gain, each gain a
       code against the rail's own code step scaled by It/Iu = 1/600;
       trim_target_i, trim_target_q, the real solution; trim_i, trim_q, the
       kept codes; ft_trimmed_dbc, the kept rounding's measured feedthrough,
       with ft_predicted_dbc and prediction_miss_db beside it (a miss over
       6 dB is reported); offset_err_pct, the 4-code moves against 4 |g|;
       fine_agree_dbc, the kept codes' feedthrough phasor at the finer step
       less the sign-off step's
   * - trim_dc (signoff/core.toml)
     - tt, ss_cold, ss_hot, ff_hot
     - the core with the bias, both LOs held with LOP high, 100 ohm from each
       output to VDD; each trim swept over its 64 codes by operating points,
       the other at 32
     - it_i_ua, it_q_ua, half the mean step; dnl_i_it, dnl_q_it and dnl_it,
       each step's departure from 2 It in It; step_min_i_it, step_min_q_it;
       zero_i_it, zero_q_it, the level at code 32 against the middle of the
       range
   * - trim_held (signoff/trim.toml, make trim-record)
     - the 16 mismatch samples at tt
     - the trim bench's search and roundings, then the kept codes at -20 C
       and 1.98 V and at 85 C and 1.62 V, tt process, with the sample's
       mismatch
     - the trim bench's figures without the checks; ft_held_cold_dbc,
       ft_held_hot_dbc and ft_held_dbc, the worse

tx, rewake, match and the model's decks run at a 15 ps maximum step with
reltol 3e-3, the core bench at 10 ps and the trim bench at 15 ps. The trim
bench takes its phasors by the trapezoidal rule on the simulator's own points,
because resampling onto a uniform grid leaves an error near 1e-4 of full scale
that beats with the steps (Design failures, D6). A code change inside a run
kicks the bias lines through the pins' wiring, hence the unread state before
each group (D8), and a group read after one long state sits apart from the
later ones, hence the cycling start (D9).

Step check
----------

``make -j3 step-check`` reruns tx, rewake and match on the schematic at tt
against a 10 ps step with reltol 1e-3 (tx with a 120 ns reference run),
match against 50 ns code steps, and tx and rewake against their longer
timelines (tx_wake300, a 300 ns wake window; rewake_sleep200, 200 ns of
sleep and a 300 ns window). Its limits are 0.05 dB on output power and the
match phasors, 0.3 degrees on the phasors and 2 ns on wake-up. Its run on
the present timelines (schematic, tt, 2026-12-20, the same commands as the
target with the six first runs at once) read 0.021 dB on tx output power,
0.0 ns on tx and rewake wake-up, 0.021 dB on both settled envelopes, and
0.028 dB and 0.047 degrees on the match phasors. Against the longer
timelines tx read 0.0003 dB and 0.000 ns, and rewake 0.000 dB and 0.000 ns.
The fine reruns took 5.7 minutes (tx) and 2.9 minutes (rewake), and match
with 50 ns steps 9.3 minutes.

LO input range
--------------

``make lo-range`` runs the core bench at LO drives of 0.2 to 0.8 V at tt,
ss_cold, ss_hot and ff_hot (extracted core) and writes the LO input range
document (doc/lo_range.rst) and its plot. Its run of 2026-12-20 gives 0.35 to
0.8 V peak at each pin from 50 ohm. The lower end is set at ss_cold, where at
0.3 V the lines cross at 0.759 V, under VDD/2. At 0.8 V, the top of the
sweep, the output is 0.40 dB under its value at 0.4 V at ss_cold. At 0.2 V
at ss_cold the buffers stay parked and there is no output. The 36 runs took
41.2 minutes of elapsed time in all, the longest 1.37.

RC check
--------

``make rc-check`` extracts the core with wire resistance outside the sign-off.
Its method and its figures are in the design note (section RC check). Its run
of 2026-12-20 at tt on the core with the trims held each rail within 0.05 % of
its capacitance-only amplitude, the current sources within 1.84 mV of VSS, and
the 16 LO gate delays within 0.19 ps of each other. The RC core bench took
15.7 minutes of elapsed time beside other runs (13.5 to 14.3 before the
trims), the capacitance-only one 1.3 to 1.5, Magic about 5 s.

Crossed corners
---------------

Each block's own bench was run once at crossings of the MOS, resistor and
capacitor corners, supply and temperature that the sign-off corners leave out
(schematic, Design failures C1 to C3). The LO buffer and every sleep current
met their budgets everywhere. The bias wakes within 72.9 ns at every
crossing, against the block's 80 ns (bias bench, schematic). Its tail current
leaves the 1.8-2.3 mA window where the MOS and resistor corners do not offset
(1.66 mA at ff, R/C high, 85 C, 1.62 V; 3.04 mA at ss, R/C low, -20 C), which
stays open in signoff/pending. ``make extra_corners`` runs the tx bench at
eight such crossings and writes doc/extra_corners.rst: every crossing sends
its eight symbols without error, with output power from -6.39 dBm (ff, R/C
high, 85 C, 1.62 V) to -1.12 dBm (ss, R/C low, -20 C, 1.62 V) and wake-up
within 55 ns (schematic, 2026-12-20, before the LO sources started at their
mean).

``make headroom`` runs the headroom bench on the schematic at the four
sign-off corners and at the same eight crossings (doc/headroom_corners.rst).
The cascode keeps 0.284 V over its Vdsat at tt, 0.073 V at ss_cold, 0.102 V
at ss_hot and 0.505 V at ff_hot, and the current source 0.098 V or more
(2026-12-20). At the crossings the cascode keeps 0.057 V or more but at ss,
R/C low, -20 C, 1.62 V, where it leaves saturation by 0.011 V at the LO
crossing with the tail at 3.04 mA; that item stays open with the tail
current's.

Schematic against the extracted core
------------------------------------

The same testbenches with every block as schematic transistors (``make
schematic-tx``, that is ``signoff sim signoff/calquad.toml tx --schematic`` at
the four corners, 2026-12-20, on the present benches) against the clean-clone
run of commit ed5dca5 with the core extracted. The core bench's figures are
those of the same clean-clone run.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 16 16

   * - Corner
     - pout, schematic
     - pout, extracted
     - wake, schematic
     - wake, extracted
     - core amp_i_mv / amp_q_mv, extracted
     - core ft_dbc, extracted
   * - tt
     - -3.68 dBm
     - -3.40 dBm
     - 39.8 ns
     - 41.0 ns
     - 328.4 / 328.9 mV
     - -57.4 dBc
   * - ss_cold
     - -3.39 dBm
     - -3.08 dBm
     - 70.1 ns
     - 70.9 ns
     - 341.1 / 341.2 mV
     - -60.2 dBc
   * - ss_hot
     - -5.23 dBm
     - -5.02 dBm
     - 49.6 ns
     - 50.4 ns
     - 272.5 / 272.7 mV
     - -55.1 dBc
   * - ff_hot
     - -4.29 dBm
     - -4.01 dBm
     - 21.3 ns
     - 23.0 ns
     - 305.3 / 305.7 mV
     - -58.4 dBc

The extracted core gives 0.21 to 0.31 dB more output than the schematic. Two
likely causes, neither yet shown by a run, are that Magic's junctions on the
shared source and drain stripes of the quads and steering pairs are smaller
than the schematic's nf = 1 estimates, and that the common-source rails carry
more capacitance, which gives back more charge at each LO crossing (design
note, Output amplitude). The core's own amplitude is lowest at ss_hot, which
the core configuration runs since this issue; its four-state feedthrough of
-55 to -60 dBc is systematic, with no mismatch. The schematic tx runs took
5.2 to 5.8 minutes each.

Trim record
-----------

The trim's rows at the 16 mismatch samples, ft_trimmed_samples (at most
-60 dBc) and ft_held (at most -50 dBc, the worse of -20 C with 1.98 V and
85 C with 1.62 V at the codes found at 25 C and 1.8 V, tt process), are
judged by signoff/trim.toml, which ``make trim-record`` runs with the search
at the other three corners. The sign-off's CPU budget has no room for them
(CPU time, below). Its run on 3ab17ab (2026-12-20) ended SIGNOFF PASS: the
samples' untrimmed feedthrough was -92.8 to -70.7 dBc, trimmed -92.8 to
-74.3 dBc, and held -68.7 to -64.2 dBc, with the codes 32 or 33 on both
rails and trim gains of 0.889 to 0.917. At ss_cold and ss_hot the search moved the feedthrough from -62.5 and
-64.6 dBc to -87.8 and -83.8 dBc (codes (31, 29) and (31, 30)), and every
check held there (the 4-code move within 7.8 %, the finer step within
-90.1 dBc). The whole table is in the datasheet (Carrier feedthrough trim).
The samples' spec took 36 minutes of wall time on three cores, beside the
clean-clone CI run.

CPU time
--------

Elapsed minutes of each one-thread run in the clean-clone CI run of commit
76b1b2e (2026-12-20, eight cores, the sign-off on four at once, nothing else
running), as
each deck prints it (the logic and flow commands print their own CPU minutes)
and ``python -m calquad.cputime`` tables it at the end of ``make check``. A
one-thread run's elapsed time bounds its CPU time from above. The table leaves
out the lines that cputime lists without a time: the sign-off's own logs of
the faults, whose ngspice runs are counted in their rows (F3 runs no
simulation), and the four trim_dc runs, whose deck prints no elapsed time
under the sign-off (``rusage elapsed`` at the end of its control section was
not enough; the four take about half a minute each, from the spec's wall
time), so the sum is short by about two minutes.

.. list-table::
   :header-rows: 1
   :widths: 40 10 20 15

   * - Runs
     - Count
     - Minutes each
     - Minutes in all
   * - tx
     - 4
     - 10.18-10.90
     - 41.7
   * - rewake
     - 4
     - 5.28-5.64
     - 21.8
   * - match (mismatch samples)
     - 16
     - 1.98-2.84
     - 37.6
   * - startup
     - 4
     - 1.72-2.01
     - 7.5
   * - sleep
     - 1
     - 0.15
     - 0.1
   * - model (rail I, rail Q, check and two noise runs at each corner)
     - 20
     - 0.01-4.54
     - 24.3
   * - logic
     - 1
     - 0.03
     - 0.0
   * - flow (place and route, timing at two corners)
     - 1
     - 1.49
     - 1.5
   * - fault F1 (startup at every corner)
     - 4
     - 1.36-1.75
     - 6.3
   * - fault F2 (the model bench at tt)
     - 5
     - 0.01-3.42
     - 5.6
   * - fault F4 (logic)
     - 1
     - 0.02
     - 0.0
   * - core bench (signoff/core.toml)
     - 4
     - 1.12-1.19
     - 4.6
   * - trim bench at tt (search, roundings, 5 ps rerun)
     - 3
     - 1.02-2.55
     - 5.8
   * - fault F5 (the trim bench at tt)
     - 1
     - 1.15
     - 1.1
   * - In all
     -
     -
     - 158.1

The sign-off took 158.1 minutes of one-thread runs, 8.1 over the 150 (CI
rule), with the longest run 10.90 minutes (tx at ff_hot), and ``.ci/run``
took 50.9 minutes of wall time. The run of 3ab17ab, with the trim record and
the RC check on the other cores, had read 150.8. Against ed5dca5 (124.5
minutes) tx grew by 41 %, rewake by 32 %, match by 17 % and the model by
15 %, and startup not at all: the trims add 108 extracted devices to the
core's 302. The trim bench at tt took 5.8 minutes and its fault 1.1. The
search at the 16 samples with the held points (about 6.5 minutes a sample) is
in make trim-record (Trim record) because the budget has no room for it. The
same run varies by about a quarter from one time to the next on this machine
(Design failures, X11 and X12).

Targets outside CI, each run once on 2026-12-20 on this machine with other
runs beside it, in elapsed minutes of their ngspice runs: ``make rc-check``
15.7 for the core bench on the netlist with resistance (13.5 to 14.3 before
the trims), 0.3 for the drop deck
and 1.3 for the capacitance-only core bench; ``make lo-range`` 41.2 over 36
points (the longest 1.37); ``make schematic-tx`` 22.0 over its four corners
(the longest 5.79); ``make headroom`` about 0.5 a run.
