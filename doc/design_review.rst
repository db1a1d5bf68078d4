Design review of the Calquad plan
=================================

The plan (blocks, ports, budgets, benches) was reviewed before any design work
by reviewers with no part in it, working concrete cases by hand from the kit's
model files and Liberty tables; nothing was simulated in the review. A second
review of the plan added cases S1 and S2. Every fix below is in the plan that
this project builds; no requirement was eased. The last column names the test
or run that covers each case in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - LO chain budgeted at 8 mW into 140 fF a line: at the slow corners the
       final stage rises in 140-190 ps against a 205 ps half period, so the LO
       tops out near 1.3 V and crosses near 0.6 V; the tail stack leaves
       saturation. Fixing the edges at 140 fF costs about 20 mW in all.
     - breaks output power and function at the slow corners, or power at
       typical
     - quad switches sized for the slow-corner current (24 um, two 12 um
       halves a switch, where the plan's 14 um lost headroom to body effect;
       doc/failures.rst T1), so each LO line carries 58 fF, inside 80 fF; edge target at the quad
       gates at ss_hot and ss_cold: 20-80 % in 90 ps or less, high level at
       least VDD - 0.1 V, crossing at least VDD/2; LO power at most 9 mW
     - tx prints lo_high_v and lo_cross_v at every corner; the lobuf block
       bench (bench/blocks/lobuf_tb.sp) prints edges, levels and power; rows
       pout, function, power
   * - R2
     - tail current following a beta multiplier's 1/(mu R^2) falls to
       1.3-1.6 mA a rail at ss_cold (pout -11.4 to -12.6 dBm) and rises to
       2.8-3.6 mA at ff_hot
     - breaks pout at ss_cold, power at typical
     - the tail reference comes from a V/R output stage fed by the beta
       multiplier: 1.8-2.3 mA a rail at every corner
     - startup prints itail_ma at every corner; the bias block bench prints
       the tail current at every corner and at ff MOS, high R, -20 C, 1.62 V;
       row pout
   * - R3
     - CI time: match and model re-simulating 300 ns of sleep and wake that
       they do not measure: 118-215 CPU-minutes, a 5-10 minute tx run
     - blocks landing on a small machine
     - match starts from the operating point with 50 ns to settle and fails
       if the bias did not start; the model takes the wake only from its block
       decks
     - calquad/post.py (match) fails under 10 mV; each bench's CPU minutes are
       recorded in the CPU table of Calquad verification
   * - R4
     - model agreement held by construction: the model's tables and the
       compared states came from one run, so no circuit fault could move it
     - weakens a proof
     - per-rail block decks feed the model; the whole circuit is only the
       check
     - the model bench (rail runs I and Q give the tables, the check run is
       only compared); tests/test_model.py (one rail's table scaled by 3 dB
       moves the model's power by the closed-form amount)
   * - R5
     - wake_ns took its final value at EN+270..300 ns, so an envelope with a
       slow tail (6 dB exp(-t/300 ns)) read 177 ns against a true 540 ns
     - can hide a failed row
     - the final value comes from a settled run (see S2); symbols 3 and 5,
       both (0,0), must also agree within 0.1 dB; the figure reads the whole
       window (260 ns, over the limit) when the envelope is still outside at
       its end; NCAS has a leg of at least 50 uA
     - tests/test_figures.py (slow tail reads 300 or more, clean step, rising
       and falling edges); tests/test_post.py (symbols 3 and 5 must agree)
   * - R6
     - sleep bench with reset high: the decoder's registers stay unknown and
       each bridge drives 0.5 V into 14 cell drivers, about 0.4 mA at ff_hot
     - breaks the sleep row (a bench artefact)
     - reset low from t = 0 in every whole-circuit bench; the post script
       fails a run whose thermometer lines are not at a rail in a window
     - the tx, match and core posts check the lines in every window and
       their count against the code; the sleep post and each startup case
       check them over the last 200 ns, low and at a rail; tests/test_post.py
       and tests/test_post_startup.py (a mid-rail or high line fails)
   * - R7
     - windows tied to the data timeline while the output moves on SCLK's:
       a window straddles the code change (3 dB low, 45 degrees off)
     - breaks function, pout and the match rows
     - data launched on SCLK falling edges; each window placed from its
       capturing SCLK rising edge plus a stated latency (tx: 10 ns, 73 LO
       periods; match: the last 10 LO periods before the next capture edge)
     - tests/test_figures.py (a window across a code change fails)
   * - R8
     - "amplitude INL" undefined with the other rail at full code (two
       readings, two figures)
     - weakens a proof
     - INL_k = 7 Re{(s_k - s_0)/(s_7 - s_0)} - k; the Im part printed apart
       as inl_quad_lsb
     - tests/test_figures.py (bent table, both rails, worst rail in both
       orders); tests/test_post.py (match on known tables)
   * - R9
     - fault F1 planted as the injector's gate tied to its drain makes a
       diode that never lets go, and the three starts still agree
     - breaks the fault check
     - F1 is the injector's gate tied to its source (it never fires); the row
       startup_release bounds the injector's current at the end of each start
       to 1 % of the reference
     - startup rows; fault F1 in signoff/calquad.toml
   * - R10
     - the ideal output power written as (4/pi) x 2.1 mA x sqrt 2 into
       200 ohm is +1.55 dBm, 6 dB off the right -4.9 dBm
     - weakens a proof
     - P = (2/pi)^2 (7 Iu)^2 R_d for I and Q at full code; balun loss about
       1.1 dB at best
     - tests/test_model.py (ideal tables give the closed-form power within
       0.01 dB)
   * - S1
     - no bench wakes the circuit a second time: EN low pulls NBIAS and NCAS
       down but not the beta multiplier's own NMOS gate, which after 1 us of
       sleep still sits near 0.4 V; an injector that senses it stays off and
       the loop regrows from nanoamperes over microseconds
     - can ship a failed re-wake
     - EN low also pulls the loop's NMOS gate to VSS; the rewake bench
       wakes the circuit after an active period and 100 ns of sleep, held
       to the wake limit by a row of its own at every corner; startup case
       (d) wakes after activity and 1 us of sleep
     - rewake bench (row rewake); startup case (d) in iref_ratio and
       iref_ratio_max, and its supply current at the end of that sleep
       (idd_sleep_after_ua)
   * - S2
     - the 0.1 dB agreement of symbols 3 and 5 lets a wake of about 470 ns
       pass when the envelope has a slow deficit of 1.6 dB exp(-t/1 us)
     - can hide a failed binding row
     - the final envelope comes from a settled run at the same corner in the
       same deck: a second transient from the operating point with EN high
       and code (0,0)
     - tx deck (tx_ref.raw); tests/test_figures.py and tests/test_post.py
       (a burst below the settled envelope reads 300 ns or more)

Review of the first circuit
---------------------------

The landed first circuit was read again on its netlists and waveforms, with
reruns of tx, startup and sleep. Each finding, its fix and the run that covers
it:

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - the sign-off took about 245 CPU-minutes and tx 27-30 a corner: on a
       two-core machine CI passes its 120 minutes, and tx nears the
       30-minute time-out of a run
     - blocks landing
     - tx keeps one wake (EN at 10 ns instead of 50 ns) and a 50 ns
       reference run; the wake after activity moves to the rewake bench,
       started from the operating point; match settles for 16 ns and steps
       every 8 ns; tx, rewake and match run at a 15 ps maximum step with
       reltol 3e-3; the extracted core carries 300 devices, not 588; the
       sign-off runs on half the cores. Still over after that: 171.4 minutes
       in all, 15.7 for the longest run (Design failures X8). With F2 moved
       to the model bench and the shorter tx and rewake timelines, the
       clean-clone run of 2026-12-20 read 79.9 minutes, the longest run 4.75
       (Design failures X9, on a faster machine). The timelines grew again
       when the first windows moved past the LO buffers' release (N3):
       124.5 minutes, the longest run 7.77 (Design failures X11)
     - the CPU table of Calquad verification from the clean-clone run;
       `make -j3 step-check` (coarse against fine step, short against long
       timeline)
   * - V2
     - fault F1 (the injector never fires) is not caught: the bias starts on
       its Vgs/R loop alone and settles 16-27 % high, and the start-up row
       bounds the ratio from below only
     - hides a failed start
     - the locked row startup_high bounds startup.iref_ratio_max, the
       highest start over the reference, at 1.05; F1 aims at it
     - fault F1 in signoff/calquad.toml; tests/test_post_startup_high.py
   * - V3
     - cells and decks opened with port and figure headers that repeated
       the README and had drifted from it
     - misleads the next designer
     - every cell, deck and module rewritten with a title line, short labels
       and each size's reason beside its device; figures live in the README,
       the verification document and the datasheet
     - netlist lines compared with comments stripped (no change)
   * - V4
     - output 0.9 dB above (2/pi)^2 (7 Iu)^2 x 200 ohm less the balun's
       loss, at the same tail current, with no stated cause
     - weakens the model's basis
     - the mechanism is found with one block run and stated in the design
       note
     - the design note's run; the model's agreement row when it is built

Crossed corners
---------------

Each block's own bench was run once at crossings of the MOS, resistor and
capacitor corners, supply and temperature that the four sign-off corners
leave out (Design failures, C1 to C3, with every figure). The LO buffer and
every sleep current met their budgets at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - tail current outside 1.8-2.3 mA a rail where the MOS and resistor
       corners do not offset: 3.04 mA at ss, R/C low, -20 C; 1.66 mA at ff,
       R/C high, 85 C, 1.62 V (bias bench, schematic)
     - leaves the block's budget; output power and headroom move with it
     - none yet: three recorded attempts reached a spread of 1.72 against
       the 1.28 that the window allows; a PTAT term or a trim of R2 is needed
     - signoff/pending (crossing_tail_current); tx at the crossings in
       doc/extra_corners.rst
   * - C2
     - bias wake of 110.4 ns at ss_cold and 83-84 ns at two cold crossings,
       over the block's 80 ns
     - eats the wake margin
     - a second start-up injector (XMINJ2) pulls the reference mirror's gate
       down until the beta multiplier is up: 72.9 ns at worst
     - bias bench at every crossing; rows wake and rewake; startup rows
   * - C3
     - cascode margin at the LO crossing 0.024-0.038 V at fs, 85 C, 1.62 V,
       against 0.05 V (no worse than ss_hot, 0.000 V)
     - headroom, no failed row
     - open with C1
     - signoff/pending (crossing_headroom); tx at the crossings

Review of the model, logic and flow plan
----------------------------------------

The plan for the model bench, the decoder's testbench and the flow was
reviewed by hand against the figures measured on the built circuit; nothing
was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - the model bench as first planned is 352 ns of near-whole-circuit
       transient, 4.6-7.8 CPU-minutes a corner; with the logic bench and the
       flow the sign-off comes to about 198 CPU-minutes, and the rerun of tx
       for fault F2 took 15.7 minutes, over the 15 a run may take
     - blocks landing on a two-core machine
     - F2 aims at the quadrature row of the model bench at typical (one model
       run); the model's wake window is 100 ns; rewake sleeps 100 ns and
       watches 260 ns, and tx's wake window is 260 ns
     - the CPU table of Calquad verification from the clean-clone run;
       `make step-check` (each shortened window against the present one)
   * - P2
     - the flow's rows pass with nothing timed: one register rank and a
       clock alone leave no constrained endpoint, so setup and hold read an
       infinite slack; the benches launch data on the falling edge, so the
       real budget is 4 ns, not 8
     - weakens a proof
     - DI, DQ and RST_N get an input delay on the falling edge, TI and TQ an
       output delay and a load; the flow script fails on an unconstrained
       endpoint or an infinite slack
     - flow bench (rows flow_setup, flow_hold); tests/test_flowreport.py
       (an infinite slack and a missing section fail)
   * - P3
     - pout_err cannot see a fault inside one rail: the mean power of the
       four full-code states is abs(F)^2 + abs(A_I)^2 + abs(A_Q)^2, so F2
       (A_Q negated in the tables and in the check alike) leaves it at 0, and
       a halved I array moves model and check by the same 2 dB
     - weakens a proof
     - the project's own row quadrature holds model.iq_phase_deg within 60
       to 120 degrees at typical, and F2 aims at it; the design note states
       what pout_err can and cannot catch
     - fault F2 in signoff/calquad.toml; tests/test_model.py (a Q table
       turned by 180 degrees moves iq_phase_deg by 180)
   * - P4
     - logic bench: a reset low from declaration raises no falling edge, so
       the outputs stay unknown until the first clock; a reset released on a
       clock edge races the reference
     - false failure, or a missing reset hidden
     - RST_N high at 0 and low at 2 ns; data and reset change on falling SCLK
       edges only; unknown bits counted from 1 ns after the first fall
     - logic bench (rows logic_bench, logic_reset); fault F4
   * - P5
     - the model's runs started from different states (sleep against
       operating point), which the start-up rows allow to differ by up to
       5 % (0.42 dB of I/Q ratio); the rail run of Q has no LOIP signal to
       take a phase from
     - weakens a proof
     - every model run starts from the active operating point, and rail run
       I wakes through an EN pulse; every phasor is referred to the
       programmed phase of the LOIP source from t = 0
     - model bench; tests/test_model.py (a rail run with the LOIP source at
       rest keeps the Q table's phase)

Review of the measurement code
------------------------------

The measurement code was probed with cases made for the purpose, on the
landed figures of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - the function rows pass a collapsed rail: after the common rotation and
       the scale fit, a Q rail at 20 % of its amplitude leaves every symbol
       33.7 degrees and 0 dB off its point, so symbol_errors reads 0 while
       output power drops only 2.8 dB, and a dead Q rail sits on the
       boundary; rail balance is judged only at typical, by match
     - hides a broken rail at every corner but typical
     - a least-squares rail fit s = a_I I + a_Q Q + c in the symbol check;
       every symbol is an error when abs(a_Q / a_I) is more than 3 dB from 1
       or its angle more than 45 degrees from 90
     - tests/test_figures.py (Q at 20 %, Q dead, I/Q swapped, each in both
       orders of the rails; the constellation turned by 90 and by 180 degrees
       still reads 0)
   * - M2
     - complemented codes on both rails pass as a 180 degree rotation, and
       an I/Q swap with one rail inverted as 90 degrees
     - hides a decoder or wiring slip
     - each tx symbol window's count of high thermometer lines of each rail
       is compared with the code sent, and a mismatch is a symbol error
     - tests/test_figures.py and tests/test_post.py (complemented lines
       fail); the model bench's code windows are checked the same way
   * - M3
     - the wake tests cannot tell the last time outside 1 dB from the first
       time inside: a first-entry version of wake_time passes every case
     - weakens a proof
     - a case that is inside at 40 ns, 1.5 dB low from 120 to 140 ns and
       then settled
     - tests/test_figures.py (reads 140 ns)
   * - M4
     - the startup post never checks a run's length: case (a) cut at 5 us
       reads iref_ratio 1.000
     - a short run passes
     - each case's end time is checked against its timeline (11, 4, 2 and
       4 us), and so are the sleep run's 1 us, the tx capture edges and the
       rewake bench's sleep
     - tests/test_post_startup.py and tests/test_post.py (a short or long
       run fails)
   * - M5
     - loose tests: ft_dbc < -20 where -39.7 dBc is computed, inl_quad_lsb
       not asserted, power_mw and idd_sleep_after_ua tested with constant
       currents, stepcheck's main() never called
     - weakens the tests
     - values pinned to what the cases compute; unequal currents outside
       the windows; main() called either side of each limit (0.05 dB,
       0.3 degrees, 2 ns)
     - tests/test_post.py, tests/test_post_startup.py,
       tests/test_stepcheck.py
   * - M6
     - figures without their run: the README gave the bias's wake at the
       crossings as 73 ns where the failure notes said 80 ns; the core
       configuration's comment quoted 286 and 305 mV where its row said 296
       and 317.6 mV; the balun's figures named no run
     - misleads
     - the failure note gives 72.9 ns against the block's 80 ns; the figures
       left the configuration's comments; the balun's figures name `make
       balun`
     - reading the README, doc/failures.rst and signoff/core.toml

Review of the drawn core's currents
-----------------------------------

The drawn core was reviewed against its DC currents, which the
capacitance-only sign-off cannot see, from layout/core.py, its GDS and one RC
extraction of the core at typical made outside the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - all 56 source fingers (4.4 mA) and the 28 cell drivers return through
       one 0.5 um met1 tap rail labelled VSS at one end: with the core
       extracted with resistance at tt the source terminals sit 18.0 to
       31.7 mV above VSS, and the core bench reads 253.8 mV against its own
       260 mV row (324.9 mV capacitance-only)
     - breaks the tail-current budget and the core's row on silicon
     - a source bus of 4.5 um on met1 and met2 below the row, strapped to a
       met4 VSS pin by via stacks at both ends and in every gap between the
       columns; the drivers keep the tap rail as a VSS of their own, with
       their own stacks to the pin
     - make rc-check (the largest source-to-VSS drop, at most 2 mV, and the
       core bench within 1 % of the capacitance-only figure), recorded in the
       design note
   * - W2
     - current density against the kit's technology LEF (average DC at a
       90 C junction): OUTP and OUTN on 0.32 um met2 with 2.2 mA (about 2.5
       times the limit) through one via2 a riser (4.6 times); TL and TR rails
       of 0.4 um met2 with up to 2.2 mA (about 2 times); the VSS rail (about
       3 times); single via1 cuts where a unit current or more passes
     - reliability
     - every path of the tail current sized for 2.3 mA a rail with via
       arrays: rails of 1.2 um met2, risers on met4, quad lines of 1.8 um
       met3, quad stripes on met1 and met2
     - the design note's table of each path's current, metal, width, cuts
       and share of the limit
   * - W3
     - the common-source rails stacked TLI, TRI, TLQ, TRQ at 0.7 um, so TRI
       and TLQ couple 8.3 fF where the other unlike pairs couple 0.6 to
       0.8 fF; three TL stripes against two TR in each quad
     - systematic feedthrough and coupling between I and Q
     - rails in the order VSS, TLI, TRI, VSS, TLQ, TRQ, VSS; quad stripes
       alternating output and tail, two TL and two TR a quad
     - the design note's table of extracted rail capacitances; the match
       bench's ft_dbc
   * - W4
     - quad gates are 12 um poly fingers contacted at one end: about
       1.3 kohm distributed, a 25 ps pole (22 degrees at 2.44 GHz) that the
       capacitance-only extraction does not show
     - amplitude and LO edges
     - gates contacted at both ends from a second pair of LO lines under the
       quad, joined to the upper pair on met3 at the quad's outer side
     - make rc-check (the core bench's amplitude with wire resistance)
   * - W5
     - both end slots of the source row belong to I0 (the next to Q6), two
       dummies from the diffusion's end; the S-node tracks run 14 to 25 fF
       from cell to cell
     - dynamic INL, end effects
     - three dummies a side; every S-node track runs the full channel, with
       a VSS track beyond each outer one
     - the match bench's inl_lsb; the extracted S-node capacitance (design
       note)

Review of the specification as built
------------------------------------

With every row of the specification met, the landed design was read again on
its netlists and raw files, with a clean-clone CI run, the crossed corners
rerun on the redrawn core, reruns of the model bench with probes on the tail
stack, and the four full-code states on the capacitance-only and RC netlists
of the core. Each finding, its fix and the run that covers it:

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N3
     - every LO source was a sine from t = 0, so the Q sources (phase 90 and
       270) sat at 0.4 V from their mean at the operating point, the Q
       buffer's coupling capacitors charged with that offset, and it drained
       through the 47 kohm feedback for about 13 ns at ss_hot; rail run Q
       read code 0 1.4 dB under code 7, and the model's feedthrough read
       -25.3 dBc and its EVM 6.79 % there
     - a bench artefact that misstated the model, its EVM and the first
       window of every bench
     - every LO source starts at its mean (the Q sources three quarter
       periods late, from zero); no window of a run that starts at its
       operating point opens before 40 ns, where the buffers' release is
       within 0.004 dB at ss_hot
     - the model bench at every corner; it fails a rail table whose code 0
       and code 7 magnitudes differ by more than 0.2 dB (tests/test_model.py);
       calquad/post.py refuses a settled window before 40 ns
   * - K7
     - with wire resistance the four full-code states read -33.7 dBc against
       -62.8 dBc capacitance-only, while the resistance from each LO port to
       the 16 quad gates is matched within 5 ohm; the sign-off command's RC
       mode spreads each net's capacitance over four of its pieces chosen in
       name order, so the last piece of each LO line, one TL gate behind
       2.2 kohm of lumped gate, takes a quarter of the line and both TL pairs
       lag 2.4 degrees
     - misleads: a figure of the check, not of the layout
     - the item stays open as the pending row rc_feedthrough, whose reason
       starts with 'tool:'; the smallest own check stands beside it: the RC
       delay from each LO port to each of the 16 gates on Magic's own
       resistor network of the core, with Magic's node capacitances and each
       gate's own capacitance, matched within 0.5 ps
     - make rc-check (gate delay spread); tests/test_rccheck.py (a gate
       moved 3 ps fails)
   * - M7
     - the RC check compared amp_mv, the lower rail, which was Q with
       resistance and I without; the I rail moved +2.3 %, which its own 1 %
       bound would fail
     - hides a moved rail
     - each rail held to its own capacitance-only figure within 1 %, and the
       four-state feedthrough of both netlists printed (the core bench now
       reads all four full-code states)
     - make rc-check; tests/test_rccheck.py (one rail moved 2 % fails, in
       both orders)
   * - M8
     - tx checked that symbols 3 and 5 agree within 0.1 dB but not that they
       agree with the reference run's envelope, so a main run that settles
       0.8 dB off the reference read its wake early
     - weakens the wake proof
     - symbols 3 and 5 each within 0.1 dB of the reference run's final
       envelope, or the run fails; the reference run is 80 ns long, its
       window after the buffers' release
     - tests/test_post.py (0.8 dB either way and 1.5 dB fail, 0.05 dB
       passes)
   * - M9
     - the start-up post rejected only a reference tail at or under zero, so
       four starts at leakage read ratios of 1.000 and passed
     - a dead bias passes
     - the reference case must carry at least 0.9 mA a rail, half of the
       tail window's lower bound, or the run fails
     - tests/test_post_startup.py (nA tails and 0.85 mA a rail fail)
   * - M10
     - the flow's output delay of 2.0 ns had no -min, so it set the hold
       requirement too and the 2.416 ns hold slack was mostly those 2 ns;
       max slew, capacitance and fanout violators were written to a report
       and not judged
     - weakens the flow's proof
     - output delay -max 2.0 ns and -min 0, since the cell drivers hold no
       state; limit violators counted in violations; the reader fails on a
       section it cannot parse
     - flow bench (hold slack now 0.416 ns at the fast corner);
       tests/test_flowreport.py (a slew, a capacitance and a fanout violator
       counted, garbled sections fail)
   * - M11
     - documents disagreed with their runs (F2's and N3's figures between
       the failure notes, README and datasheet; rows of this review that said
       "not built yet"; R6's claim for the sleep post); the datasheet's setup,
       recovery and removal times were typed by hand, its sleep figure left
       out the decoder's standard cells, and it called the code-step delay
       mostly clock-to-output where the simulated path is two bridges and
       1 kohm
     - misleads
     - every figure names its run; the pin times printed by the flow and
       tabled by the datasheet's generator; the decoder's leakage at ff from
       the kit's Liberty printed by the flow and added to the sleep row's
       note as an estimate; the step delay described as simulated; the sleep
       and start-up posts now check the thermometer lines, as R6 says
     - tests/test_datasheet.py and tests/test_flowreport.py; reading
   * - M12
     - the core configuration ran tt, ss_cold and ff_hot, but the whole
       circuit's output is lowest at ss_hot, and the LO input range was
       never run there
     - a corner left out where it is worst
     - ss_hot added to signoff/core.toml (the row unchanged) and to make
       lo-range
     - the core configuration; make lo-range (doc/lo_range.rst)
   * - M13
     - the model's tail noise summed seven cells in power, but the bias's
       share of each cell's noise is common to all fourteen cells and adds in
       amplitude, so the estimate could be low by up to 8.5 dB; the wake
       envelope came from a 10 ns sleep and was called the in-use case
     - misleads (an estimate stated as more than it is)
     - two .noise runs, the cell on the real bias and on held bias lines;
       the cell's own noise summed in power, the bias share in amplitude and
       common to both rails; the wake's sleep length stated where it is used
     - tests/test_model.py (a shared-noise case reads 8.45 dB over the power
       sum)
   * - H1
     - the crossing headroom (0.000 V at ss_hot) was measured on the rail
       bench, whose ideal LO crosses at VDD/2, where the real buffers cross
       near 1.2 V
     - a pending item that may be a bench artefact
     - a headroom bench with the real buffers, run on the schematic at the
       sign-off corners and the crossings: the cascode keeps 0.073 V or more
       at every sign-off corner, and leaves saturation by 0.011 V only at ss,
       R/C low, -20 C, 1.62 V, where the tail runs 3.04 mA; the item stays
       open with that figure
     - make headroom (doc/headroom_corners.rst); signoff/pending
       (crossing_headroom)

Review of the trim plan
-----------------------

The plan's carrier-feedthrough trim was reviewed before it was built, by hand
and with small decks on the kit. Rows T1 to T4 are that review's findings
that the trim touches (T5 belongs to the 16-QAM mode). Rows D1, D5 and D8 were
found while the trim was built (Design failures, Carrier-feedthrough trim).

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - six trim sources as W/L copies of the tail's unit give 1.33, 2.38,
       3.86, 5.23, 9.57 and 21.8 It, so the mid-scale carry runs backwards
       and a sample whose target sits there cannot reach -60 dBc
     - breaks the trim rows at tt
     - every bit a set of copies of one device (D1); the search measures the
       four roundings and keeps the best
     - trim_dc bench at the four corners, row trim_dnl (DNL at most 0.5 It);
       tests/test_trim.py (a target at the carry gives both sides of it)
   * - T2
     - a trim fault planted in the schematic alone leaves the extracted core
       untouched, so it passes
     - blocks landing
     - F5 patches the core's netlist and its layout script together, with
       build set to the layout command
     - fault F5 in the core configuration (row trim_gain)
   * - T3
     - 180 trim devices make every whole-circuit run 1.33 times as long, and
       the search at every sample with its held points runs the sign-off
       over 150 CPU-minutes
     - blocks landing
     - a one-inverter driver a bit; the array as sets of copies with a split
       lower segment (54 extracted devices a rail); the finer step and the
       4-code check at tt only; the search at the 16 samples with the held
       points judged by signoff/trim.toml in make trim-record
     - the CPU table from each clean-clone run (Verification, CPU time)
   * - T4
     - the sign-off step allows 0.78 % a phasor, a -57 dBc floor on a mean of
       four states, so it cannot vouch for -60 dBc
     - weakens a proof
     - the kept codes rerun at a 5 ps step and reltol 1e-4, within -80 dBc
       of the coarse run; the floor rounding 4 codes up on each rail read
       against 4 |g|
     - rows trim_step and trim_offset at tt
   * - D1
     - the plan's 2^j copies drawn as fingers extract as 126 devices, every
       whole-circuit run 60 % longer
     - blocks landing
     - upper bits copies of an 8 It source, lower bits split from a ninth
       copy by eight common-gate unit copies
     - the CPU table; trim_dc bench
   * - D5
     - steering pairs on TL and TR steer each bit's switched capacitance with
       its current at 2 fLO, so the bits are not binary at the carrier
     - breaks the trim rows
     - one cascode a side between the steered nodes and the tail lines
     - rows trim_offset and ft_trimmed; the prediction's miss printed by the
       trim bench
   * - D8
     - the pin wiring couples into NBIAS, so a code change inside the trim
       bench moves every tail source for about 25 ns and the search reads
       wrong feedthroughs
     - breaks the trim search
     - the pins kept off NBIAS in the layout; one unread state after every
       code change
     - rows trim_offset and trim_step at tt
