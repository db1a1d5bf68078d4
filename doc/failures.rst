Design failures
===============

Each failure met while designing Calquad, with the figure that showed it, its
cause and its fix. Figures are from schematic (transistor) runs of the block
benches in bench/blocks/ unless another run is named. Attempts at a limit that
is still missed are recorded in the same way, one line each.

Bias (cells/bias.spice, bench/blocks/bias_tb.sp)
-------------------------------------------------

B1. First draft (a super-diode Vgs/R stage with regular-Vt PMOS mirrors) stuck
    with its injector on: 7 Iu 1.74 mA at tt, 1.05 mA at ss_cold. Cause:
    pfet_01v8 needs 1.1-1.3 V of Vsg, so the output diode could not sit above
    the reference voltage at 1.62 V. Fix: lvt PMOS mirrors behind regular-Vt
    series enable switches (no lvt device holds the supply in sleep).

B2. Start-up sensing on the weak-inversion node X (0.6 V) left the injector on
    at the cold corner: its control node S sat at 0.83 V at ss_cold. Cause:
    the sensing NMOS barely conducted against its pull-up. Fix: sense NG of
    the strong-inversion beta multiplier, which swings fully; S is under
    10 mV at every corner.

B3. A Vgs/R reference whose sensing device ran at the beta multiplier's
    current spread 0.81-1.09x over the corners. Cause: its Vgs followed Ib,
    which goes as 1/(mu R^2). Fix: feed the sensing device from the reference
    itself.

B4. lvt PMOS mirrors at L = 0.5: the leg copy was 30 % high at ff_hot. Cause:
    drain-induced barrier lowering with 0.43 V on the diode against 1.2 V on
    the legs. Fix: L = 1 (about 5 % left), then self-biased cascodes (B7).

B5. A regular-Vt or lvt follower starved the sensing device at ss_cold (its
    feed node at 1.43-1.53 V, 10 uA instead of 20 uA). Cause: the follower's
    Vgs with body effect, 0.7-0.85 V. Fix: a native follower
    (nfet_03v3_nvt), isolated in sleep by a series switch.

B6. Tail current too low at ss_hot, attempt 1 (the first cut): 7 Iu =
    2.101 / 1.978 / 1.688 / 2.104 mA at tt / ss_cold / ss_hot / ff_hot (and
    1.900 mA at ff MOS, high R, -20 C, 1.62 V), against the plan's
    1.8-2.3 mA. Cause: the poly resistor R2 is 16 % high at ss_hot and no MOS
    voltage rises as much there.

B7. The same, attempts 2 to 7 (second pass on the bias; 7 Iu in mA at tt /
    ss_cold / ss_hot / ff_hot / ff-high R-cold):

    - sensing device W = 50, no Ib share, plain mirror: 2.211 / 1.990 /
      1.794 / 2.442 / 1.888; the leg copy moved with the supply (a W = 4
      enable switch dropped 0.41 V at ss_cold) and with the L = 1 lvt's
      channel-length modulation;
    - the same with a cascoded mirror: 2.226 / 2.145 / 1.831 / 2.366 / 1.934;
    - sensing device W = 10: 2.770 / 2.452 / 2.334 / 3.095 / 2.336; W = 200:
      1.927 / 1.898 / 1.547 / 1.988 / 1.699;
    - W = 10 with Ib subtracted: 2.210 / 2.094 / 1.827 / 2.176 / 1.980
      (ss_cold held down by headroom: X capped at 0.62 V);
    - cascode resistor cut, wide L = 0.35 cascodes: 2.199 / 2.201 / 1.815 /
      2.129 / 1.971;
    - NCAS leg with Ib added, kept: 2.261 / 2.262 / 1.865 / 2.169 / 2.027.
      Every corner is inside 1.8-2.3 mA, but by centring typical at 2.26 mA
      rather than by flattening: ss_hot stays 17 % under typical. A fit over
      lvt and regular-Vt gate voltages at several densities, with a PTAT term,
      never did better than +-7 %. Still open as a plan budget (typical aimed
      at 2.0 mA); no specification row is missed by it.

B8. The Vgs/R loop oscillated at tt once the cascoded mirror went in: case (c)
    7 Iu 1.907 mA against 2.261 mA at its operating point, 7.85 % ripple, the
    feed node swinging 0.59 V peak-to-peak. Cause: no dominant pole in the
    sensing loop. Fix: 0.5 pF MIM (XCY) from Y to VSS.

LO buffer (cells/lobuf.spice, bench/blocks/lobuf_tb.sp)
--------------------------------------------------------

L1. ff_hot transient aborted: BSIM4 "u0 not positive" on an nfet W = 6
    nf = 2. Cause: ngspice picks the model bin from the total W but evaluates
    it at W/nf. Fix: wide devices are separate nf = 1 fingers.

L2. First cut stuck at ss_cold (both outputs low; the second stage swung only
    0-0.98 V). Cause: a small regular-Vt tapered chain is too slow at 1.62 V,
    -20 C. Fix: larger stages, higher P:N.

L3. A transmission gate in series with the feedback resistor, at mid-rail:
    single-ended duty 43 %, crossing 0.37 V at ss_cold. Cause: the gate is
    nearly off at 0.8 V on 1.62 V, and its voltage-dependent resistance
    rectifies the swing. Fix: no gate; the first stage is tri-stated in sleep.

L4. Sleep current 1.62 uA at ff_hot against 0.75 uA. Cause: pfet_01v8 at
    L = 0.15 leaks 44 nA/um at ff_hot. Fix: every PMOS at L = 0.18
    (0.011 uA).

L5. pfet_01v8_hvt tried for low leakage: the chain stopped at ss_cold. Cause:
    no overdrive left at -20 C and 1.62 V. Fix: pfet_01v8 at L = 0.18.

L6. Regular-Vt first stage at ss_cold: 2-6 uA of bias, gain 0.37 at
    2.44 GHz, a failure at 0.3 V input. Fix: lvt first stage with regular-Vt
    enable switches at its drains.

L7. lvt first stage 2/6 into a 2/8 second stage: crossing 0.756 V at ss_cold
    (< VDD/2). Cause: gain of only 1.4. Fix: 3/9 into 1.5/6.5 (1.15 V).

L8. Sleep reading of 3.5 uA at ss_cold: with 0.42 um clamps the input was
    still charging 20 ns after EN fell. Fix: clamps of 1 um and 2 um.

L9. Found in integration (startup bench, schematic, tt): with EN high and the
    LO at rest both LO lines sat at 0 V, so all four quad switches were off and
    the tail current read at the balun centre tap was 0.7 nA instead of
    about 4.5 mA. Cause: each side's self-biased lvt input stage rests at its
    own trip point, which is not the next stage's (+38 mV at tt, +90 mV at
    ss_cold, +49 mV at ss_hot, -39 mV at ff_hot, where both outputs rest
    high), so both sides give the same output and the weak cross-coupled pair
    cannot decide. Attempts, each measured in the lobuf block bench:

    - a DC latch of cross-coupled resistors from the third stages back to the
      other side's input, enable switch at the input end: no effect at ss
      (both outputs 0 V): body effect turns the switch off at 0.81 V;
    - the same with the switch at the driven end, 188 kohm: rest correct at
      every corner, but the ss_cold crossing fell from 1.15 V to 1.02 V (the
      switch and the resistor's end capacitance rectify the LO);
    - two links of 376 kohm: ss_cold crossing 0.95 V; stronger gates: the
      chain stuck at ss_cold with 0.4 V of input (hysteresis);
    - gate-driven latches of several strengths: stuck at 0.3 V input, or
      36-45 % single-ended duty;
    - a latch released by an activity detector: the rest state oscillated
      rail to rail at ss_cold (a three-inversion common-mode loop);
    - a fixed push released by a detector on the second stage: too slow to
      see the 100-150 ps dips; a regular-Vt detector never engaged at ff_hot;
      a 2 um detector cut the ss_cold crossing at 0.3 V input to 0.81 V.

    Fix: a half-size low-Vt activity detector on the N-side first-stage
    output (a matched dummy on the P side) empties a timer node every LO
    cycle; 10-40 ns after the last cycle the timer enables a push of 188 kohm
    from VDD into the P input and 376 kohm from the N input to VSS. At rest
    OUTP is high and OUTN low at every corner and in three mismatch seeds;
    while the LO runs the push is off, so duty and crossing are unchanged
    (ss_cold crossing at 0.3 V input 0.92 V; +0.05 mW at tt).

L10. A pfet_01v8 at L = 20 um gave a fatal model error at ss (negative
    Pclm). Fix: two L = 10 devices in series.

Tail cell and quad (cells/tail_cell.spice, cells/quad.spice, bench/blocks/rail_tb.sp)
-------------------------------------------------------------------------------------

T1. Quad switches at the plan's W = 14: mean common source 0.43 V at ss_cold,
    cascode Vds 0.18 V (0.10 V at the LO crossings), source 0.22 V. Cause:
    body effect at Vsb about 0.5 V lifts the lvt Vt to 0.69 V, so 2 mA needs
    1.11 V of Vgs, not 0.9 V. Fix: W = 24 as two W = 12 halves; common source
    0.56 V; the LO line is 58 fF with its wire, inside the 80 fF budget.

T2. Steering switch W = 12: 52.7 mV across it at tt (LO top) once the quad
    was widened, over the 50 mV budget. Fix: W = 16 (48.6 mV worst).

T3. Cell-driver PMOS at L = 0.15: sleep 0.96 uA a rail at ff_hot against a
    core budget of 0.8 uA for both. Cause: 57 nA/um off-leakage. Fix:
    L = 0.25 (17.6 nA a rail).

T4. Steering gates skewed by 100-200 ps after the PMOS change. Cause: too
    weak a final NMOS. Fix: W = 0.84: the rising gate leads by 20-140 ps
    (make before break) and the gates cross at 0.64-0.9 VDD.

T5. Headroom at ss_hot: cascode Vds 0.207 V mean, 0.13 V at the LO
    crossings, against the plan's 0.25 V; current and amplitude still hold in
    rail_tb. The bias's second pass moved the source's drain from about
    0.29 V to 0.26-0.28 V (B7) to give it back. With the real LO buffers the
    cascode keeps 0.102 V over its Vdsat at ss_hot and 0.073 V at ss_cold,
    against the plan's 0.05 V (C3), so the sign-off corners hold.

Carrier-feedthrough trim (cells/trim_array.spice, cells/trim_cell.spice)
------------------------------------------------------------------------

The figures of D1 to D4 are from a DC deck of the array on the bias cell,
with TL and TR held at 0.6 V and at 1.0 V, at the four sign-off corners
(schematic). D5 to D8 are from the trim bench (signoff sim signoff/core.toml
trim), on the schematic at tt unless the extracted core is named.

D1. Bits drawn as 2^j copies of one unit: 63 copies a rail, and Magic
    extracts every finger as its own device, so every whole-circuit run
    carries 126 more devices. The schematic core bench over 30 ns took 14.5 s
    without a trim, 15.9 s with the copies as m = 2^j and 23.1 s with them as
    separate devices (60 % longer). Fix: the upper bits are 1, 2 and 4 copies
    of a source of 8 It, and the lower bits are split from a ninth copy by
    eight copies of a common-gate unit (1, 2 and 4 to bits 0 to 2, one to CR).
    Every bit is still a set of copies, and the array extracts as 54 devices
    a rail.

D2. Bits as wider devices at one length carry more than their copies: a
    device 8x as wide carries 24, 46, 36 and 8 % more than 8 copies at tt,
    ss_cold, ss_hot and ff_hot (W = 0.5 against 4, L = 6), and 6 to 16 % at
    W = 2 against 16. Cause: the kit's narrow-width effect. Fix: copies (D1).

D3. The lower bits through a pfet mirror into a diode of 8 unit copies. With
    pfet_01v8 W = 2 L = 2 the mirror needed 1.4 V of Vsg at ss_cold, the
    feeding copy sat in triode at 0.22 V and the lower bits were 6 % low (DNL
    0.91 It); with lvt pfets W = 4 L = 1 the feeding copy's drain rose to 1.15
    to 1.5 V and the lower bits were 4 to 8 % high (DNL 1.3 to 2.5 It at the
    carry 31 to 32). Cause: the feeding copy's drain voltage differs from the
    bits' copies. Fix: the common-gate split of D1, with every copy of the
    8 It source under a common-gate device at the units' current density, so
    all sit near 0.2 V.

D4. The split's units on NBIAS as regular-Vt devices left the feeding copy at
    0.10 to 0.14 V (DNL 4.6 It); as lvt devices 0.18 to 0.23 V, but the unit
    dumped to VDD took 7 to 10 % more than the others (DNL 1.4 to 1.6 It).
    Cause: triode in the feeding copy, then drain-induced barrier lowering in
    the dumped unit. Fix: lvt units with the dumped one into CR, which also
    makes code 32 level 0; with the upper bits' common-gate devices the DNL is
    0.15 to 0.35 It at every corner, and 0.11 to 0.28 It on the extracted core
    (trim_dc bench).

D5. Steering pairs on TL and TR themselves: a bit's switched node follows its
    tail line's ripple at 2 fLO, so each bit steers its own capacitance with
    its current and its weight at the carrier is not binary. Moving from (32,
    32) to (35, 30) changed the feedthrough by 1.3e-3 of full scale against a
    predicted 5.4e-4; the prediction missed by 15 dB and the "trimmed" part
    read -55.3 dBc against -58.2 dBc untrimmed. Fix: one cascode a side
    (CL, CR) between the steered nodes and the tail lines.

D6. Phasors from a resampled record (64 points a period, linear
    interpolation) carry an error near 1e-4 of full scale that beats with the
    simulator's steps: the kept codes at a 5 ps step read -75.3 dBc against
    -86.1 dBc at 10 ps and -82.5 dBc at 2.5 ps, and at 5 ps the coarse and the
    fine runs disagreed at -79 dBc. Fix: the trapezoidal rule on the
    simulator's own points (signal.phasor_on_points); the same four records
    agree within -104 dBc.

D7. A trim gain read in one state, and then in two (the rail's own codes 7
    and 0), missed the gain that the feedthrough sees: on the extracted core
    at tt the floor rounding 4 codes up read 1.155 and 0.871 of 4 |g| (I, Q)
    and the two rails' gains differed by 10 %. Cause: a trim's effect on each
    state depends on both rails' codes, and the feedthrough is the mean of all
    four. Fix: every gain from the feedthrough of the four states; the 4-code
    and the 16-code gains then agree within 0.7 % and the two rails within
    1 % (same run).

D8. Changing the trim inside a run moved the tail: on the extracted core the
    12 pin wires couple 4.1 fF a rail into NBIAS, so the carry 31 to 32 (all
    six pins) kicked NBIAS by 2.2 mV, which took about 25 ns to settle. The
    four states right after a code change read -55.9 dBc where the settled
    ones read -68.1 dBc, and the search kept codes that measured -69.3 dBc
    against -84.1 dBc untrimmed. Fix: on the redrawn core the codes rise from
    the bottom edge on met3, cross NBIAS only under the source bus and pass a
    VSS plate over the common-gate band, 0.09 fF a rail into NBIAS (extracted
    core, tt); every group after a code change also waits one state, which is
    not read.

D9. The first group of a run, read after 40 ns in (7,7), sat 1.6e-4 of full
    scale (-76 dBc) away from every later group of the same codes, which
    agreed with each other within 1e-5 (extracted core, tt). Cause: the bias
    settles to the four states' cycle, not to one state. Fix: the codes cycle
    through the four states from the operating point on, six states and one
    wait before the first group is read (43 ns); the first group then agrees
    with the later ones within 1.1e-5.

D10. Wake-up grew with the trims drawn: 49.6, 78.7, 60.2 and 34.4 ns at tt,
    ss_cold, ss_hot and ff_hot against 41.0, 70.9, 50.4 and 23.0 ns before
    (tx bench, clean-clone CI runs of 76b1b2e and ed5dca5). Cause: each trim
    hangs its nine source copies and eleven common-gate devices on NBIAS,
    which the bias charges at wake. Within the 250 ns row at every corner;
    no fix.

Benches and tools
-----------------

X1. The decoder through d_cosim with Icarus (simulation = "ivlng") cannot run
    twice in one ngspice process: after `reset` the second transient reports
    "mismatched XSPICE/co-simulator input counts: 8/0", and a second
    transient without `reset` hangs. The tx deck needs that second transient
    (the settled final envelope, review case S2). Fix: the benches run the
    same SystemVerilog through d_cosim's Verilator route (ngspice vlnggen,
    rtl/calquad_dec_cosim.sv wraps the ports into one vector each, as vlnggen
    orders separate ports its own way); Icarus runs the decoder's own logic
    bench and reset test.

X2. ngspice's control language takes < and > in `let` as redirection: a
    stray file was written and phases came out wrong in a block bench. Fix:
    lt and gt.

X3. A meas window past the end of a run returns 0 instead of failing. Fix:
    the block benches check their stop time; the whole-circuit figures are
    computed by calquad/post.py, which refuses a window outside the data.

X4. The startup bench as four copies of the whole circuit in one transient
    ran over 26 CPU-minutes at tt (not finished when stopped), where each
    copy alone took 24-40 s for 3 us. Cause: every copy's switching events
    set the time step of all four, and each step solved four circuits. Fix:
    one copy run four times from the same deck (alterparam and reset between
    the starts), each start written to its own raw file.

X5. Whole-circuit transients with the decoder's XSPICE bridges: ngspice cuts
    trtol from 7 to 1 for the whole circuit when XSPICE 'A' devices are
    present ("Reducing trtol to 1 for xspice 'A' devices"): 8376 time steps
    for the first 70 ns of tx against 7186 with the option xtrtol=7, and the
    sparse solver took 17 % longer than KLU. Fix: options klu and xtrtol=7 in
    the sign-off configuration. The tx run at tt before the fix took
    32.7 CPU-minutes.

X6. The LO buffer's block bench still loaded each line with the plan's first
    switch size (4 x W = 7 lvt gates and 20 fF) after the quad switches grew
    to 24 um: a lighter load than the real 58 fF, so its edge and power
    figures were optimistic (tt 32/28 ps and 2.99 mW against 41/34 ps and
    3.30 mW into the real load; ss_cold 53/38 ps). Fix: the bench loads the
    real quad gates (4 x W = 12); every target still holds. The whole-circuit
    tx bench had the real load throughout.

X7. The sign-off took about 245 CPU-minutes with tx at 27-30 a corner, over
    the 150 CPU-minutes and 15 a run that a two-core CI machine allows.
    Measured on a 150 ns tx window at tt (schematic, side by side with three
    other runs): 168 s at a 10 ps step, 139 s at 20 ps, 142 s at 15 ps; the
    final envelope was 0.085 dB low at 20 ps and 0.033 dB at 15 ps. reltol
    3e-3 at 15 ps took 103 s against 132 s for 1e-3 with the same envelope;
    abstol 1e-10 with vntol 1e-5 gained nothing, bypass=1 was slower and
    glitched the envelope by up to 5.6 dB, and 30 ps was slower than 20 ps.
    A 2 ns step in the startup bench read a ripple of 2.05 % against 0.08 %
    at 1 ns (numerical), so it stays at 1 ns. Fix: tx keeps one wake, the
    wake after activity has the rewake bench, match settles 16 ns and steps
    every 8 ns, and those three run at 15 ps with reltol 3e-3 (make
    step-check: tx output power 0.021 dB, wake-up 0.0 ns, rewake 0.0 ns,
    match phasors 0.047 dB and 0.10 degrees from the fine runs, schematic,
    tt). The sign-off runs on half the cores, where each run is about a
    quarter faster than with every core busy.

X8. Sign-off time on the extracted core, still over the budget after three
    attempts. Attempt 1 (X7): one wake in tx, the rewake bench, a shorter
    match, a 15 ps step and reltol 3e-3; tx on the schematic took 10.7
    minutes at tt beside four other runs, against 27-30 before. Attempt 2
    (K3): the extracted core cut from 588 to 300 devices; the core bench at
    tt took 77 s against 160 s. Attempt 3: the sign-off on half the cores;
    tx took 9.6-10.1 minutes a corner, against 14.0 for the same deck with
    eight runs side by side. The clean-clone run then read 171.4 minutes in
    all, and the fault F2's rerun of tx at tt took 15.7 minutes, where the
    same deck took 10.1 in the main run. The rewake deck at tt took 7.7
    minutes with one other run beside it and 10.5-11.2 in the clean-clone
    run, and make sim's tx at tt took 12.4 minutes on an idle machine
    against 10.1 in the clean-clone run, so a run's time moves by a third
    from one hour to the next on this machine. Cause: the whole
    circuit with the LO running costs about 67 accepted time points a
    nanosecond at 3.9 Newton iterations each, 75 % of it in device loading
    (rewake at tt, 2,608 equations), and the row set needs about 8.5 us of
    such transients. Open, on signoff/pending with these figures.

X9. Sign-off time, attempt 4, with the model, logic and flow benches
    added. Fault F2 moved from tx (15.7 minutes) to the model bench's
    quadrature row at tt; tx's wake window went from 300 to 260 ns (672 ns
    in all) and rewake's sleep from 200 to 100 ns (413 ns in all). Against
    the longer timelines at tt on the schematic, tx moved 0.0003 dB and
    0.000 ns and rewake 0.000 dB and -0.41 ns, and the shorter runs took 4 %
    and 22 % less time. The clean-clone run of 2026-12-20 then read
    79.9 minutes in all, the longest run 4.75 minutes (tx at ff_hot), with
    the model bench at 2.8-3.5 minutes a corner and the logic bench and the
    flow at 1.5 minutes together. Most of the fall from 171.4 minutes is the
    machine: the unchanged core bench took 0.44 minutes against 1.1-1.6 in
    the previous run, and tx about 2.1 times less per simulated nanosecond.
    On a machine as slow as that one the same run would come to about
    170 minutes, over the 150. The clean-clone run after the core's redraw
    (commit 82f226d, 2026-12-20) read 75.5 minutes, the longest run 5.50
    minutes (tx at ff_hot), which would be about 160 on that machine. The
    next, on 4229694 with the same decks, read 93.7 minutes (longest 7.15),
    so the same run varies by about a quarter here, and on that machine it
    would be about 200.

X10. Every bench began from an operating point that no running circuit has.
    The LO sources were sines from t = 0, so the Q sources (phase 90 and
    270) sat 0.4 V from their mean at the operating point and charged the Q
    buffer's coupling capacitors with that offset (Design failures N3). A
    run from the operating point with both rails at full code on the
    capacitance-extracted core then showed the buffers' release after the
    LO starts (the rest push lets go and the input node settles through its
    47 kohm and 0.4 pF): over 10-period windows the envelope was -0.041 dB
    from its final value at 22.5-26.6 ns at ss_hot, -0.011 dB at
    30.7-34.8 ns and -0.0036 dB at 38.9-43.0 ns; at ss_cold -0.035, -0.0073
    and -0.0015 dB, at tt -0.007, -0.002 and -0.001 dB, and at ff_hot under
    0.002 dB from 10 ns (a copy of bench/core.sp held at (7,7) for 150 ns,
    not kept, run by `signoff sim` on the extracted core at each corner,
    2026-12-20). The first windows of match,
    the core bench and the model's rail and check runs closed at 20-36 ns.
    Fix: the Q sources start three quarter periods late, from their mean;
    no window of a run that starts at its operating point opens before
    40 ns (match's first capture at 40 ns, the core bench's four states read
    from 40 ns, tx's reference run 80 ns long, rewake's EN edge at 76 ns),
    and the post script refuses a settled window that starts earlier.

X11. Sign-off time after the benches were repaired (X10), the core bench
    gained its fourth corner and four states, and the model its second noise
    run: the clean-clone CI run of commit ed5dca5 (2026-12-20) read
    124.5 minutes of one-thread runs, the longest 7.77 (tx at ff_hot),
    against 93.7 for 4229694 on the same machine, and 36.9 minutes of wall
    time. It is within the 150 here, but a machine about twice as slow per
    run, as in X9, would take about 250. No attempt to cut it was made in
    this change; the plan moves the trim's held-over-temperature points to
    a recorded make target first if the total passes 150.

X12. Sign-off time with the trims: the clean-clone CI run of 3ab17ab
    (2026-12-20), with make trim-record and make rc-check on the other cores,
    read 150.8 minutes of one-thread runs, 0.8 over the 150, the longest 9.06
    (tx at ff_hot), and 49.7 minutes of wall time. Cause: 108 more extracted
    devices in every whole-circuit run (D1) and the trim bench. Attempt 1
    (the plan's order): the held points went to make trim-record before the
    first measurement. Attempt 2: the search at the 16 samples went there
    too (signoff/trim.toml), with the finer step and the 4-code check at tt
    only; without it the sum would have been about 78 minutes more. A quiet
    clean-clone run of 76b1b2e then read 158.1 minutes (the longest 10.90),
    8.1 over the 150: still open, and put to the project's lead.

Core layout (layout/core.py, signoff/core.toml)
-----------------------------------------------

K1. The first drawn core failed DRC on poly spacing, on licon and mcon
    overlaps where tap rows meet tap columns, and on met3 spacing. Fix: the
    tap rows and columns share one grid with the device stripes, and the met3
    risers were spread.

K2. The extracted core read 4 % under the schematic at ss_cold (core bench,
    298.0 against 311.1 mV). Cause: each W=20 source half was drawn as four
    W=5 fingers, and in a DC check at the same gate voltage four W=5 fingers
    carry 8.5 % less current than one W=20 at ss_cold (5 % at tt, 2 % at
    ff_hot), from the model's width dependence. Fix: two W=10 fingers, within
    0.3-1.1 % of W=20.

K3. The whole-circuit benches ran about three times slower on the first
    extracted core than on the schematic. Cause: Magic extracts every finger
    and every dummy as its own device, and the full dummy rows above and below
    the source row alone gave 232 transistors (588 in the core against the
    schematic's 226). Fix: dummy poly over field in place of those rows (the
    end dummies in the row stay), and two fingers a source half: 300
    devices.

K4. The drawn core's DC paths were drawn for capacitance only (design
    review W1 and W2). With the core extracted with resistance at tt (make
    rc-check's decks on the earlier drawing, 2026-12-20) the current sources'
    VSS terminals sat 18.0 to 31.7 mV above VSS and the core bench read
    253.8 mV against 324.9 mV capacitance-only, under its own 260 mV row.
    Cause: all 56 source fingers and the 28 cell drivers returned through one
    0.5 um met1 tap rail labelled VSS at one end, and OUTP, OUTN and the
    common-source rails ran at about two to three times the kit's DC current
    density. Fix: a source bus of 4.5 um on met1 and met2, a met4 VSS pin
    strapped to it in every gap between the columns, a VSS rail of the
    drivers' own, and every path of the tail current widened or given via
    arrays (design note, Current paths). make rc-check then read a largest
    drop of 1.96 mV, 2 % under the 2 mV bound; most of it (1.5 mV) is in the
    source finger's contact to met1 as Magic lumps it, so the VSS stripes in
    the row were widened from 0.23 to 0.4 um and the met4 pin carried on over
    the row: 1.76 mV.

K5. The first redraw failed DRC on met2 spacing at the Q quad's LO twist
    (0.11 um) and on via3 enclosure (0.085 against 0.09 um). Cause: the Q
    quad's new gate order (N P N P P N P N, which puts the OUTN stripes at its
    ends) put a gate's via on the far line next to the twist's vertical. Fix:
    the Q rail's lines are labelled the other way round at the core's edge,
    so that its P gates of the left half take the near line, as the I quad's
    do; via arrays enclosed by 0.09 um.

K6. Equal-length S-node tracks still left the two outermost cells' S nodes
    at 29.1 and 31.2 fF against 33.3 to 33.7 fF for the others (extracted core,
    capacitance). Cause: the outermost tracks had one neighbour track instead
    of two. Fix: a VSS track beyond each outer track, 33.4 to 34.0 fF.

K7. With wire resistance the core showed a carrier feedthrough of -33.7 dBc
    of the mean full-code output at tt, against -62.6 dBc with capacitance
    only (the core bench's deck with all four full-code states, run by hand
    on the RC and capacitance-only netlists of make rc-check, 2026-12-20).
    The rails' amplitudes and angle held. Attempt 1: the quad's lines placed
    symmetric about the stripes' centre, so that every switch has the same
    stripe length to its tail and output lines: -33.7 dBc, unchanged.
    Cause, found by the design review (K7): not the layout but the sign-off
    command's RC mode, which spreads each net's capacitance over four of its
    pieces chosen in name order, so on each LO line one TL gate behind
    about 2.2 kohm of lumped gate takes a quarter of the line and both TL
    pairs lag about 2.7 ps. On Magic's own resistor network, with Magic's
    node capacitances and the kit's gate capacitance, the 16 LO gate delays
    agree within 0.19 ps (make rc-check, 2026-12-20, with the four-state core
    bench: -33.83 dBc with resistance, -57.37 dBc without; with the trims
    drawn, -33.48 and -68.69 dBc). No layout
    change; the item stays on the pending list as a tool item
    (rc_feedthrough), with that check beside it.

Model, logic bench and flow (calquad/model.py, bench/model, bench/logic, flow)
------------------------------------------------------------------------------

N1. The noise run of the model bench aborted ("noise simulation(s)
    aborted") at every corner, first as "Too many iterations without
    convergence" and, on a plain test circuit, as "ac input not found".
    Cause: ngspice's .noise needs an AC value on its input source, and the
    supply named as that source had none. Fix: the supply carries ac 1 in
    that deck. The noise run then takes under a second, with KLU off.

N2. The first fit of the code step read a 964 ps delay and a 1,016 ps time
    constant at tt, where the one-period phasors show the step about 1.7 ns
    after the capture edge and settled within two LO periods. Cause: the
    least-squares fit from a fixed start stopped in a local minimum. Fix: a
    coarse grid of delay and time constant picks the start, and the fit now
    reads 1,740 ps and 241 ps (model bench, tt, extracted core). A test fits
    a synthetic first-order step of known delay and time constant.

N3. The rails seemed not to superpose for feedthrough at the slow corners.
    The model's ft_model_dbc read -30.9 dBc at ss_cold and -25.3 dBc at
    ss_hot, against -56.8 dBc at tt, and its EVM 6.79 % at ss_hot (CI run
    of 82f226d, extracted core); in rail run Q at ss_hot code 0 read
    106.9 mV against 125.5 mV for code 7. The missing cascode margin at the
    crossing was suspected (T5). Cause: a bench artefact. The Q LO sources
    were sines of phase 90 and 270 from t = 0, so they sat 0.4 V from their
    mean at the operating point, charged the Q buffer's coupling capacitors
    with that offset, and the offset drained through the 47 kohm feedback
    for about 13 ns at ss_hot, over rail run Q's first window. Fix: the
    sources start at their mean and every window opens after 40 ns
    (Benches and tools, X10), and the model bench fails a rail table whose
    code 0 and code 7 differ by more than 0.2 dB. The rerun (the model
    bench in the clean-clone CI run of commit ed5dca5, 2026-12-20, extracted
    core; the end codes of each rail agree within 0.024 dB in the same
    bench run by hand) read:

    .. list-table::
       :header-rows: 1
       :widths: 30 17 17 17 17

       * - Figure (model)
         - tt
         - ss_cold
         - ss_hot
         - ff_hot
       * - ft_model_dbc, before
         - -56.8
         - -30.9
         - -25.3
         - -63.7
       * - ft_model_dbc, after
         - -59.0
         - -59.6
         - -56.9
         - -65.3
       * - ft_check_dbc, after
         - -59.6
         - -60.7
         - -58.7
         - -65.6
       * - evm_pct, before
         - 0.48
         -
         - 6.79
         -
       * - evm_pct, after
         - 0.46
         - 0.58
         - 0.53
         - 0.41
       * - pout_err_db, after
         - 0.062
         - 0.028
         - 0.020
         - 0.090

    The noise estimate changed in the same rerun (N5), which moves the EVM
    by about 0.06 % at most.

N4. Fault F2 (the Q LO lines crossed) leaves pout_err at 0.059 dB at tt,
    as the design note's algebra says it must, and moves iq_phase_deg to
    -89.94 degrees, so it is aimed at the quadrature row (clean-clone CI run
    of commit ed5dca5, model, extracted core). Its EVM reads 8,821 %: the
    least-squares gain of a mirrored constellation is near zero, so the
    ratio of error to ideal is very large.

N5. The model's tail noise summed the seven cells of a rail in power, but
    the bias's share of each cell's noise is common to all fourteen cells
    and adds in amplitude, so the estimate could be low by up to 8.45 dB
    (design review M13). Fix: two .noise runs of one tail cell, on the real
    bias and on bias lines held by noiseless sources at the same operating
    point; the cell's own noise adds in power over a rail, the bias's share
    in amplitude and as one common change of both rails. The rerun (model
    bench, 2026-12-20, extracted core) reads the bias share 17.6 dB above
    the cell's own noise at tt, so a rail's noise is -64.6 dBc against the
    -72.6 dBc of the power sum (-64.4 to -63.8 dBc at the other corners in
    the clean-clone CI run of commit ed5dca5); it still adds about 0.06 % to
    the EVM. It stays an estimate, since ngspice has no periodic noise
    analysis.

G1. The logic bench passed a flip-flop clocked on the wrong edge with no
    failure, because the outputs were compared only after rising edges and
    the data change reached the register in the same time step. Fix: the
    bench also checks 1 ns after every falling edge that the outputs held
    the last cycle's value (or 0 after a reset fell). That mutation of a copy
    of the decoder then fails 19,153 cycles of 20,067.

G2. The stock flow buffered every decoder port with clkdlybuf4s15_1, a delay
    cell, which takes 0.45 ns into an output load at the slow corner against
    0.23 ns for buf_2. Fix: BUFFER_PORTS_ARGS picks buf_2. A core of 30 um
    failed the power grid (PDN-0185, the met5 strap pair at its 13.6 um
    offset), so the die is 50 um with a 40 um core.

Crossed corners
---------------

The block benches were run once at crossings of MOS corner (tt, ss, ff, sf,
fs), resistor and capacitor corner (nominal, high, low), supply (1.62 V,
1.98 V) and temperature (-20 C, 85 C) that the four sign-off corners leave
out. A crossing is written as MOS, R/C, temperature and supply. The LO buffer
met its budget at every crossing, and so did every sleep current (bias at most
0.24 uA, both LO chains 0.02 uA, core 0.003 uA, all at 85 C). The notes below
are the bias and the rail.

C1. Tail current outside 1.8-2.3 mA where the resistor and MOS corners do not
    offset each other: 7 Iu = 3.04 mA at ss, low, -20 C, 1.62 V (and 1.98 V),
    2.73 mA at ff, low, -20 C, 1.98 V, 2.61 mA at fs, nominal, -20 C,
    2.41 mA at ss, low, 85 C, 1.98 V, 2.31 mA at sf, nominal, -20 C, and
    1.66 mA at ff, high, 85 C, 1.62 V. An operating-point sweep of the bias
    over the 40 crossings of five MOS corners, R/C low and high, both
    temperatures and both supplies spans 1.63-3.06 mA, a ratio of 1.88 where
    the window allows 1.28. Cause: Iref = Vgs(XM1)/R2 carries the full
    res_high_po sheet spread (+13.8 %, -14.8 %), and a little more because
    Vgs rises with the current, so Iref moves 1.39-1.42x between R/C high and
    low. It also falls 11 % from -20 C to 85 C. The Ib share (1/(mu R^2))
    cancels part of the resistor term but adds to the temperature term, as Ib
    rises 45 % over the same range. The sign-off corners pair ss with R high
    and ff with R low, where the MOS and resistor terms offset. Attempts, each
    the same sweep, judged by the ratio of the largest to the smallest 7 Iu
    (the replica ratio can set the level afterwards):

    - a larger Ib share, XMQB W = 5, 7 and 9, with R2 at l = 16, 20 and 23.5
      and XM1 at W = 3, 5 and 10: 1.78 at best;
    - a denser XM1 (W = 5 and 3), to bring its Vgs nearer the zero
      temperature coefficient point: 1.76 at best (XM1 W = 5, R2 l = 20);
    - Ib added to the NBIAS leg instead of taken from it (an lvt pfet on PG
      into LB, W = 2 to 12, XMQB removed), to cancel the temperature term:
      1.72 at best (XM1 W = 5, W = 2, R2 l = 34: 1.85-3.20 mA).

    Open: no sizing of this structure reaches 1.28, so the circuit is
    unchanged. Centred, the best attempt would span 1.55-2.67 mA. Holding the
    window needs a term that neither Vgs/R nor Ib provides, such as a PTAT
    current with the Ib share still cancelling the resistor, or a trim of R2.

C2. Bias wake over 80 ns at the cold corners: 110.4 ns at ss_cold, 83.4 ns at
    ss, low, -20 C, 1.62 V and 84.1 ns at fs, nominal, -20 C, 1.62 V
    (bias_tb, case b). Cause: once the beta multiplier is up (NG high about
    15 ns after EN), PO, the gate of the 3 pF reference mirror, is pulled down
    only by the native follower's small current until the Ib/16 prime has
    lifted Y, so PO slides at about 14 mV/ns and the tail current arrives
    70-80 ns after EN at ss, low, -20 C. Attempts: the prime at Ib/4 (XMPYB
    W = 2, L = 2): 89.4 ns at ss_cold, but typical 7 Iu rose to 2.299 mA; an
    injector of W = 1 on PO: 102.5 ns. Fix: an injector XMINJ2 (W = 4,
    L = 0.5) from PO to VSS, gated by S like XMINJ, so it is off once NG is
    up. Wake 72.9 ns at ss_cold, 56.9 ns at ss, low, -20 C, 52.8 ns at fs,
    nominal, -20 C and 42.7 ns at tt, so every crossing wakes within 72.9 ns
    against the block's 80 ns (bias_tb, schematic), and no DC figure moved at
    any corner or crossing.

C3. Cascode headroom at the LO crossing (rail_tb, the cascode's least Vds over
    the code 7 window less its Vdsat at the LO top): 0.038 V at fs, nominal,
    85 C, 1.62 V and 0.024 V at fs, high, 85 C, 1.62 V, against 0.05 V. The
    sign-off corner ss_hot gives 0.000 V in the same run (T5, open), so no
    crossing is worse than it; at the LO top the margin is 0.16 V or more.
    The bench's LO crosses at VDD/2, the lowest the buffer's budget allows,
    and the buffer's own crossing is 1.11 V at these corners. With the
    replica bias scaled to the 3.04 mA of C1 (ss, low, -20 C, 1.62 V) the
    cascode leaves saturation at the crossing (-0.046 V) and keeps 0.092 V at
    the LO top, while INL stays at 0.004 LSB. Open, with C1.

    Measured again with the real LO buffers (design review H1; make
    headroom, the whole top level at code (7,7) with the balun, schematic,
    2026-12-20; the least of Vds less Vdsat point by point over 20 LO
    periods, in the end cells of both rails): the cascode keeps 0.284 V at
    tt, 0.073 V at ss_cold, 0.102 V at ss_hot and 0.505 V at ff_hot, and the
    current source 0.098 V or more. At the crossings it keeps 0.059 V at
    fs, nominal, 85 C, 0.104 V at fs, high, 85 C, 0.057 V at fs, nominal,
    -20 C and 0.199-0.292 V at the ff and sf crossings, all at 1.62 V, but
    -0.011 V at ss, low, -20 C, 1.62 V, where the tail carries 3.04 mA (C1).
    The rail bench's ideal LO, crossing at VDD/2, had read the sign-off
    corners about 0.1 V low. Open with C1 at that one crossing; no row fails
    with it.
