"""Post scripts of the whole-circuit testbenches: python -m calquad.post BENCH [FOLDER]"""
import functools
import math
import os
import sys

import numpy as np

from . import figures, raw, signal
from .figures import FigureError
from .signal import F_LO, WindowError

PERIOD = 1.0 / F_LO
QPSK = [(7, 7), (0, 7), (0, 0), (7, 0), (0, 0), (7, 7), (7, 0), (0, 7)]
LINES = [f"v(t{rail}{j})" for rail in "iq" for j in range(7)]
FLOOR_V = 0.010  # a full-code phasor under 10 mV at the load: the circuit did not start
SYMBOL_PERIODS = 73
WAKE_SPAN = 260e-9
REWAKE_SLEEP = 100e-9
# the LO buffers' release after the operating point is within 0.004 dB by 40 ns at ss_hot
SETTLE = 40e-9
MAX_FINAL_DB = 0.1
# half of 7 Iu's lower bound, 1.8 mA a rail: a bias that never started reads as leakage
MIN_TAIL_MA = 0.9
SLEEP_STOP = 1e-6
STARTUP_STOPS = {"a": 11e-6, "b": 4e-6, "c": 2e-6, "d": 4e-6}


class PostError(Exception):
    pass


def _vdd(plot):
    v = plot["v(vdd)"]
    return float(np.median(v[len(v) // 2:]))


def _edges(plot, name, vdd):
    return signal.rising_edges(plot.time, plot[name], vdd / 2)


def _phase_ref(plot, start, periods):
    ref = signal.phasor(plot.time, plot["v(lo_ref)"], start, periods)
    if abs(ref) < 1e-3:
        raise FigureError("the LOIP source is not running in the window")
    return ref / abs(ref)


def load_phasor(plot, start, periods):
    return signal.phasor(plot.time, plot["v(load)"], start, periods) / _phase_ref(plot, start, periods)


def tx(folder, span=WAKE_SPAN):
    main = raw.read_one(os.path.join(folder, "tx.raw"))
    ref = raw.read_one(os.path.join(folder, "tx_ref.raw"))
    vdd = _vdd(main)
    t = main.time
    en_edges = _edges(main, "v(en)", vdd)
    clk = _edges(main, "v(sclk)", vdd)
    if en_edges.size != 1:
        raise PostError(f"tx: {en_edges.size} enable edges where the timeline has one")
    t_en = en_edges[0]
    captures = clk[clk > t_en + span - 1e-9][:8]
    if captures.size != 8:
        raise PostError(f"tx: {captures.size} symbol capture edges after the hold, 8 expected")
    if captures[0] > t_en + span + 1e-9:
        raise PostError(f"tx: the first symbol is captured {(captures[0] - t_en) * 1e9:.1f} ns after the enable edge, "
                        f"not {span * 1e9:.0f} ns")

    # symbol windows from 10 ns after each capture edge
    windows = [(edge + 10e-9, edge + 10e-9 + SYMBOL_PERIODS * PERIOD) for edge in captures]
    for (start, stop), edge in zip(windows, list(captures[1:]) + [captures[-1] + 50e-9]):
        if stop > edge:
            raise WindowError("tx: a symbol window runs past the next capture edge")
    lines = {name: main[name] for name in LINES}
    figures.check_lines(t, lines, windows, vdd)
    symbols = [load_phasor(main, start, SYMBOL_PERIODS) for start, _ in windows]
    misses = figures.symbol_misses(symbols, QPSK, FLOOR_V) | figures.line_misses(t, lines, windows, QPSK, vdd)
    powers = [figures.dbm(s) for s in symbols]

    # final envelope from the settled reference run, checked against symbols 3 and 5
    final = settled(ref, ref.time[-1])
    for number in (3, 5):
        offset = 20 * math.log10(abs(symbols[number - 1]) / final)
        if abs(offset) > MAX_FINAL_DB:
            raise PostError(f"tx: symbol {number}, (0,0), is {offset:+.3f} dB off the reference run's envelope: "
                            "the main run did not settle where the reference did")
    centres, envelope = signal.envelope(t, main["v(load)"], t_en, t_en + span + PERIOD)
    wake = figures.wake_time(centres, envelope, t_en, final, span)
    figures.check_lines(t, lines, [(t_en, t_en + span)], vdd)

    start, stop = captures[0], captures[-1] + 50e-9
    power_mw = -signal.mean_between(t, main["i(vdd)"] * main["v(vdd)"], start, stop) * 1e3
    highs, crosses = [], []
    for rail in "iq":
        high, cross = figures.lo_levels(t, main[f"v(xdut.lo{rail}_p)"], main[f"v(xdut.lo{rail}_n)"], start, stop)
        highs.append(high)
        crosses.append(cross)
    return {
        "pout_dbm": min(powers),
        "pout_max_dbm": max(powers),
        "wake_ns": wake * 1e9,
        "final_dbm": figures.dbm(final),
        "power_mw": power_mw,
        "symbol_errors": int(np.count_nonzero(misses)),
        "lo_high_v": min(highs),
        "lo_cross_v": min(crosses),
    }


def settled(plot, stop):
    start = stop - SYMBOL_PERIODS * PERIOD
    if start < SETTLE:
        raise WindowError(f"the settled window starts {start * 1e9:.1f} ns after the operating point, "
                          f"under {SETTLE * 1e9:.0f} ns")
    return abs(load_phasor(plot, start, SYMBOL_PERIODS))


def rewake(folder, sleep=REWAKE_SLEEP, span=WAKE_SPAN):
    plot = raw.read_one(os.path.join(folder, "rewake.raw"))
    vdd = _vdd(plot)
    t = plot.time
    falls = signal.rising_edges(t, -plot["v(en)"], -vdd / 2)
    rises = _edges(plot, "v(en)", vdd)
    if falls.size != 1 or rises.size != 1 or not falls[0] < rises[0]:
        raise PostError(f"rewake: {falls.size} falling and {rises.size} rising enable edges, one of each expected")
    if abs(rises[0] - falls[0] - sleep) > 1e-9:
        raise PostError(f"rewake: EN is low for {(rises[0] - falls[0]) * 1e9:.1f} ns, not {sleep * 1e9:.0f} ns")
    final = settled(plot, falls[0] - 1e-9)
    t_en = rises[0]
    lines = {name: plot[name] for name in LINES}
    figures.check_lines(t, lines, [(0.0, t[-1])], vdd)
    centres, envelope = signal.envelope(t, plot["v(load)"], t_en, t_en + span + PERIOD)
    return {
        "wake_ns": figures.wake_time(centres, envelope, t_en, final, span) * 1e9,
        "sleep_ns": (t_en - falls[0]) * 1e9,
        "final_dbm": figures.dbm(final),
    }


def match(folder):
    plot = raw.read_one(os.path.join(folder, "match.raw"))
    vdd = _vdd(plot)
    t = plot.time
    clk = _edges(plot, "v(sclk)", vdd)
    steps = 17
    first = clk[clk > SETTLE - 1e-9]
    if first.size < steps + 1:
        raise PostError(f"match: {first.size} capture edges after the settling time, {steps + 1} needed")
    captures = first[:steps + 1]
    # window over the last 10 LO periods before the next capture edge
    windows = [(edge - 10 * PERIOD, edge) for edge in captures[1:]]
    figures.check_lines(t, {name: plot[name] for name in LINES}, windows, vdd)
    s = [load_phasor(plot, start, 10) for start, _ in windows]
    s_i, s_q = s[0:8], s[8:16]
    s77, s07, s70, s00 = s[7], s[0], s[8], s[16]
    if abs(s77) < FLOOR_V:
        raise PostError(f"match: the first full-code phasor is {abs(s77) * 1e3:.2f} mV: the bias did not start")
    inl_i, quad_i = figures.inl(s_i)
    inl_q, quad_q = figures.inl(s_q)
    steps_db = {f"step{m:02d}_dbv": 20 * math.log10(abs(value)) for m, value in enumerate(s)}
    steps_deg = {f"step{m:02d}_deg": math.degrees(np.angle(value)) for m, value in enumerate(s)}
    return steps_db | steps_deg | {
        "inl_lsb": figures.worst_abs(inl_i, inl_q),
        "inl_quad_lsb": figures.worst_abs(quad_i, quad_q),
        "gain_imb_db": figures.gain_imbalance_db(s77, s70, s07, s00),
        "ft_dbc": figures.feedthrough_dbc(s77, s70, s07, s00),
        "phase_err_deg": figures.phase_error_deg(s77, s70, s07, s00),
        "full_scale_dbm": figures.dbm(s77),
    }


def sleep(folder):
    plot = raw.read_one(os.path.join(folder, "sleep.raw"))
    t = plot.time
    stop = t[-1]
    if abs(stop - SLEEP_STOP) > 1e-9:
        raise WindowError(f"sleep: the run ends at {stop * 1e9:.1f} ns, not at {SLEEP_STOP * 1e9:.0f} ns")
    window = (stop - 200e-9, stop)
    _held_at_reset(plot, window, "sleep")
    idd = -signal.mean_between(t, plot["i(vdd)"], *window)
    return {"idd_ua": idd * 1e6}


# reset holds code (0,0): every thermometer line low and at its rail, or the bridges feed the cells 0.5 V
def _held_at_reset(plot, window, bench):
    vdd = _vdd(plot)
    lines = {name: plot[name] for name in LINES}
    figures.check_lines(plot.time, lines, [window], vdd)
    if np.any(figures.line_misses(plot.time, lines, [window], [(0, 0)], vdd)):
        raise FigureError(f"{bench}: a thermometer line is high while reset holds code (0,0)")


def startup(folder):
    plots = {case: raw.read_one(os.path.join(folder, f"startup_{case}.raw")) for case in "abcd"}
    for case, stop in STARTUP_STOPS.items():
        end = plots[case].time[-1]
        if abs(end - stop) > 1e-9:
            raise WindowError(f"startup: case {case} ends at {end * 1e6:.4g} us, not at {stop * 1e6:.0f} us")

    def last(case, name):
        # ngspice writes a vector made by let as NAME or as i(NAME)
        plot, t = plots[case], plots[case].time
        if name not in plot and f"i({name})" in plot:
            name = f"i({name})"
        return signal.mean_between(t, plot[name], t[-1] - 200e-9, t[-1])

    for case in "abcd":
        t = plots[case].time
        _held_at_reset(plots[case], (t[-1] - 200e-9, t[-1]), f"startup case {case}")
    tail = {case: last(case, "i(vct)") for case in "abcd"}
    if not tail["c"] / 2 * 1e3 >= MIN_TAIL_MA:
        raise FigureError(f"startup: the reference case carries {tail['c'] / 2 * 1e3:.4g} mA a rail, under "
                          f"{MIN_TAIL_MA:g} mA: the bias did not start")
    starts = [tail[case] / tail["c"] for case in "abd"]
    ripple = max(figures.ripple_pct(plots[case].time, plots[case]["i(vct)"], plots[case].time[-1] - 200e-9,
                                    plots[case].time[-1]) for case in "abd")
    inject = []
    for case in "abd":
        reference = abs(last(case, "i_ref"))
        if reference <= 0:
            raise FigureError(f"startup: case {case} has no bias reference current")
        inject.append(100.0 * abs(last(case, "i_inj")) / reference)
    # supply current at the end of the sleep of case d, after its active start
    idd_after = -signal.mean_between(plots["d"].time, plots["d"]["i(vdd)"], 1.795e-6, 1.995e-6)
    return {
        "iref_ratio": min(starts),
        "iref_ratio_max": max(starts),
        "idd_sleep_after_ua": idd_after * 1e6,
        "ripple_pct": ripple,
        "inject_pct": max(inject),
        "itail_ma": tail["c"] / 2 * 1e3,
        "itail_min_ma": min(tail.values()) / 2 * 1e3,
    }


def _inside(t, start, stop):
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15 or stop <= start:
        raise WindowError(f"window {start * 1e9:.3f}..{stop * 1e9:.3f} ns is not inside the data")


# mean level at which two lines cross, on the simulator's own points
def crossing_level(t, vp, vn, windows):
    t = np.asarray(t, dtype=float)
    vp = np.asarray(vp, dtype=float)
    difference = vp - np.asarray(vn, dtype=float)
    above = difference >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    times = t[index] + fraction * (t[index + 1] - t[index])
    levels = vp[index] + fraction * (vp[index + 1] - vp[index])
    chosen = []
    for start, stop in windows:
        _inside(t, start, stop)
        inside = (times >= start) & (times <= stop)
        if not np.any(inside):
            raise FigureError(f"the LO lines never cross inside {start * 1e9:.2f}..{stop * 1e9:.2f} ns")
        chosen.append(levels[inside])
    return float(np.mean(np.concatenate(chosen)))


# share of the windows' time above level, exact for a piecewise-linear line
def high_fraction(t, y, windows, level):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    high = total = 0.0
    for start, stop in windows:
        _inside(t, start, stop)
        grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
        values = np.interp(grid, t, y) - level
        a, b, step = values[:-1], values[1:], np.diff(grid)
        with np.errstate(invalid="ignore", divide="ignore"):
            part = np.where((a >= 0) & (b >= 0), 1.0,
                            np.where((a < 0) & (b < 0), 0.0, np.maximum(a, b) / (np.abs(a) + np.abs(b))))
        high += float(np.sum(part * step))
        total += stop - start
    return high / total


CORE_STATES = (40e-9, 52e-9, 64e-9, 76e-9)
CORE_CODES = ((7, 7), (7, 0), (0, 7), (0, 0))


def core(folder):
    plot = raw.read_one(os.path.join(folder, "core.raw"))
    t = plot.time
    vdd = _vdd(plot)

    # (7,7), (7,0), (0,7) and (0,0) over 20 periods from 40, 52, 64 and 76 ns
    periods = 20
    windows = [(start, start + periods * PERIOD) for start in CORE_STATES]
    if windows[0][0] < SETTLE:
        raise WindowError("core: the first window starts before the buffers' release has settled")
    lines = {name: plot[name] for name in LINES}
    figures.check_lines(t, lines, windows, vdd)
    if np.any(figures.line_misses(t, lines, windows, CORE_CODES, vdd)):
        raise FigureError("core: a window's count of high thermometer lines differs from its code")
    output = plot["v(outp)"] - plot["v(outn)"]
    s77, s70, s07, s00 = [signal.phasor(t, output, start, periods) / _phase_ref(plot, start, periods)
                          for start, _ in windows]
    if abs(s77) < FLOOR_V:
        raise FigureError(f"core: the full-code output is {abs(s77) * 1e3:.2f} mV: the tail did not start")
    rail_i, rail_q = figures.rail_vectors(s77, s70, s07, s00)

    # LO lines at the quad gates over the same windows
    crossings, highs = {}, {}
    for rail in "iq":
        p, n = plot[f"v(lo{rail}_p)"], plot[f"v(lo{rail}_n)"]
        crossings[f"lo_cross_{rail}_v"] = crossing_level(t, p, n, windows)
        highs[f"lo_high_{rail}p"] = high_fraction(t, p, windows, vdd / 2)
        highs[f"lo_high_{rail}n"] = high_fraction(t, n, windows, vdd / 2)
    return {
        "amp_i_mv": abs(rail_i) * 1e3,
        "amp_q_mv": abs(rail_q) * 1e3,
        "amp_mv": min(abs(rail_i), abs(rail_q)) * 1e3,
        "iq_phase_deg": math.degrees(np.angle(rail_q / rail_i)),
        "ft_dbc": figures.feedthrough_dbc(s77, s70, s07, s00),
    } | crossings | highs | {
        "lo_cross_v": min(crossings.values()),
        "lo_high_min": min(highs.values()),
    }


# the trim's 64 DC levels a rail: It is the mean step's half, and the DNL is
# each step's departure from 2 It in It
TRIM_CODES = 64


def trim_levels(path):
    if not os.path.exists(path):
        raise PostError(f"no trim levels at {path}")
    levels = {"i": {}, "q": {}}
    for number, line in enumerate(open(path), 1):
        words = line.split()
        try:
            if len(words) != 4 or words[0] != "level" or words[1] not in levels:
                raise ValueError
            code, value = int(words[2]), float(words[3])
        except ValueError:
            raise PostError(f"{path}:{number}: unparsed line '{line.strip()}'") from None
        if code in levels[words[1]] or not 0 <= code < TRIM_CODES or not math.isfinite(value):
            raise PostError(f"{path}:{number}: code {code} repeated, out of range or not finite")
        levels[words[1]][code] = value
    for rail, found in levels.items():
        if len(found) != TRIM_CODES:
            raise PostError(f"{path}: the {rail} trim has {len(found)} of {TRIM_CODES} levels")
    return {rail: np.array([found[code] for code in range(TRIM_CODES)]) for rail, found in levels.items()}


def trim_dc(folder):
    values = {}
    worst = 0.0
    for rail, level in trim_levels(os.path.join(folder, "levels.txt")).items():
        unit = (level[-1] - level[0]) / (2 * (TRIM_CODES - 1))
        if unit <= 0:
            raise FigureError(f"trim_dc: the {rail} trim's level does not rise with its code")
        dnl = np.diff(level) / unit - 2.0
        values[f"it_{rail}_ua"] = unit * 1e6
        values[f"dnl_{rail}_it"] = float(dnl[np.argmax(np.abs(dnl))])
        values[f"step_min_{rail}_it"] = float(np.min(np.diff(level)) / unit)
        values[f"zero_{rail}_it"] = float((level[32] - (level[0] + level[-1]) / 2) / unit)
        worst = max(worst, float(np.max(np.abs(dnl))))
    return values | {"dnl_it": worst}


HEADROOM_CELLS = [f"xdut.xcore.xta{rail}.xc{cell}" for rail in "iq" for cell in (0, 6)]
HEADROOM_PERIODS = 20


# ngspice writes a saved device parameter as v(@m...)
def _vdsat(plot, cell, device):
    return plot[f"v(@m.{cell}.{device}.msky130_fd_pr__nfet_01v8[vdsat])"]


# each device's least margin over its Vdsat, on the simulator's own points in the window
def headroom(folder):
    plot = raw.read_one(os.path.join(folder, "headroom.raw"))
    t = plot.time
    start = SETTLE
    stop = start + HEADROOM_PERIODS * PERIOD
    _inside(t, start, stop)
    if abs(load_phasor(plot, start, HEADROOM_PERIODS)) < FLOOR_V:
        raise FigureError("headroom: the full-code output is under 10 mV: the tail did not start")
    inside = (t >= start) & (t <= stop)
    cascode, source, cascode_vds = [], [], []
    for cell in HEADROOM_CELLS:
        x, s = plot[f"v({cell}.x)"][inside], plot[f"v({cell}.s)"][inside]
        cascode.append(float(np.min(x - s - _vdsat(plot, cell, "xmc")[inside])))
        source.append(float(np.min(s - _vdsat(plot, cell, "xmsa")[inside])))
        cascode_vds.append(float(np.min(x - s)))
    return {
        "cas_margin_v": min(cascode),
        "src_margin_v": min(source),
        "cas_vds_min_v": min(cascode_vds),
    }


# tx_wake300 and rewake_sleep200 are the longer timelines that make step-check holds the short ones to
BENCHES = {"tx": tx, "rewake": rewake, "match": match, "sleep": sleep, "startup": startup, "core": core,
           "headroom": headroom, "trim_dc": trim_dc,
           "tx_wake300": functools.partial(tx, span=300e-9),
           "rewake_sleep200": functools.partial(rewake, sleep=200e-9, span=300e-9)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python -m calquad.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = BENCHES[argv[0]](folder)
    except (raw.RawError, WindowError, FigureError, PostError) as error:
        print(f"post {argv[0]}: FAILED: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"post {argv[0]}: FAILED: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
