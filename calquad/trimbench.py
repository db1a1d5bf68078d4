"""The trim bench: python -m calquad.trimbench, from the project's root under signoff"""
import math
import os
import re
import sys

import numpy as np

from . import figures, raw, signal, trim
from .modelbench import BenchError, environment, expand, run_deck

DECK = os.path.join("bench", "trim.sp")
PERIOD = 1.0 / signal.F_LO
FULL = ((7, 7), (7, 0), (0, 7), (0, 0))

# every run starts at its operating point, and the LO buffers' release takes
# 40 ns to settle (the benches' rule); the codes cycle through the four states
# from the start, because the first group read after 40 ns of one state reads
# 1.6e-4 of full scale away from the later ones (extracted core, tt); each
# state is read over its last 12 periods, ending 0.1 ns before the next change
# whole periods a state, so that every window meets the simulator's steps at
# one LO phase
SETTLE = 40e-9
SETTLE_STATES = 6
STATE = 15 * PERIOD
PERIODS = 12
EDGE = 0.05e-9
GUARD = 0.1e-9

# the sign-off step, and the finer one that checks it
COARSE = {"step": "2p", "max": "15p", "options": ""}
FINE = {"step": "1p", "max": "5p", "options": ".option reltol=1e-4"}
FINE_AGREE_DBC = -80.0
OFFSET = 4
OFFSET_TOLERANCE = 0.10

# the part as trimmed once at 25 C and 1.8 V, then used
HELD = (("cold", -20, 1.98), ("hot", 85, 1.62))

LINES = [f"v(t{rail}{j})" for rail in "iq" for j in range(7)]
TRIMS = [f"v(tr{rail}{j})" for rail in "iq" for j in range(6)]


class State:
    def __init__(self, rails, trims, read=True):
        self.rails = rails
        self.trims = trims
        self.read = read


def full_states(trims):
    return [State(rails, trims) for rails in FULL]


# a group after the first waits one state, which is not read: a code change
# kicks the bias lines; the run opens with six cycling states and the same
# wait, so every group read has one history
def timeline(groups):
    first = groups[0][0]
    states = [State(FULL[(k + 2) % 4], first.trims, read=False) for k in range(SETTLE_STATES)]
    for group in groups:
        states.append(State(group[0].rails, group[0].trims, read=False))
        states += group
    return states


# each trim's gain a code from the feedthrough of four states moved by step codes
def rail_gains(base, moved_i_states, moved_q_states, step):
    f = trim.feedthrough(base)[0]
    return (trim.gain(f, trim.feedthrough(moved_i_states)[0], step),
            trim.gain(f, trim.feedthrough(moved_q_states)[0], step))


def pwl(values, vdd_name="vdd"):
    level = [f"{{{vdd_name}}}" if v else "0" for v in values]
    points = [f"0 {level[0]}"]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            edge = k * STATE
            points.append(f"{(edge - EDGE) * 1e9:.3f}n {level[k - 1]}")
            points.append(f"{(edge + EDGE) * 1e9:.3f}n {level[k]}")
    return "pwl(" + " ".join(points) + ")"


def stop_time(states):
    return len(states) * STATE


def windows(states):
    ends = [(k + 1) * STATE - GUARD for k in range(len(states))]
    return [(end - PERIODS * PERIOD, end) for end in ends]


# sources and control for one run: thermometer lines, trim pins, the transient
def states_deck(states, name, accuracy):
    lines = ["* codes and trims of this run"]
    for rail, index in (("i", 0), ("q", 1)):
        lines.append(f"VT{rail.upper()} t{rail}_s 0 {pwl([s.rails[index] == 7 for s in states])}")
    for rail, index in (("i", 0), ("q", 1)):
        for bit in range(6):
            bits = [(s.trims[index] >> bit) & 1 for s in states]
            lines.append(f"VTR{rail.upper()}{bit} tr{rail}{bit} 0 {pwl(bits)}")
    saved = " ".join(["time", "v(outp)", "v(outn)", "v(lo_ref)", "v(vdd)"] + LINES + TRIMS)
    lines += [accuracy["options"], ".control", f"save {saved}",
              f"tran {accuracy['step']} {stop_time(states) * 1e9:.3f}n 0 {accuracy['max']}",
              f"write {name}.raw {saved}", "rusage totalcputime", ".endc", ""]
    return "\n".join(lines)


# the header at another temperature and supply, with the sample's mismatch kept
def held_header(header, folder, temp, vdd):
    text = open(header).read()
    text, temps = re.subn(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.M)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text, flags=re.M)
    if temps != 1 or supplies != 1:
        raise BenchError("the header has no single .temp and .param vdd to move")
    path = os.path.join(folder, "header.spice")
    open(path, "w").write(text)
    return path


def simulate(name, states, paths, root, accuracy=COARSE, header=None):
    folder = os.path.join(paths["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    open(os.path.join(folder, "states.sp"), "w").write(states_deck(states, name, accuracy))
    substitutes = {"$SIGNOFF_HEADER": header or paths["SIGNOFF_HEADER"], "$SIGNOFF_NETLIST": paths["SIGNOFF_NETLIST"],
                   "states.sp": os.path.join(folder, "states.sp")}
    deck = "".join(expand(os.path.join(root, DECK), root, substitutes))
    run_deck(name, folder, deck)
    return phasors(os.path.join(folder, f"{name}.raw"), states)


# each state's output phasor, referred to the LOIP source
def phasors(path, states):
    plot = raw.read_one(path)
    t = plot.time
    vdd = float(np.median(plot["v(vdd)"][len(t) // 2:]))
    spans = windows(states)
    lines = {name: plot[name] for name in LINES}
    pins = {name: plot[name] for name in TRIMS}
    figures.check_lines(t, lines | pins, spans, vdd)
    if np.any(figures.line_misses(t, lines, spans, [s.rails for s in states], vdd)):
        raise BenchError(f"{path}: a window's thermometer lines differ from its code")
    for (start, stop), state in zip(spans, states):
        centre = (start + stop) / 2
        for rail, index in (("i", 0), ("q", 1)):
            read = sum((np.interp(centre, t, pins[f"v(tr{rail}{bit})"]) > vdd / 2) << bit for bit in range(6))
            if read != state.trims[index]:
                raise BenchError(f"{path}: the {rail} trim reads {read}, not {state.trims[index]}")
    if any(start < SETTLE for (start, _), state in zip(spans, states) if state.read):
        raise BenchError(f"{path}: a window is read before the LO buffers' release has settled")
    output = plot["v(outp)"] - plot["v(outn)"]
    found = []
    for (start, _), state in zip(spans, states):
        if not state.read:
            continue
        ref = signal.phasor_on_points(t, plot["v(lo_ref)"], start, PERIODS)
        if abs(ref) < 1e-3:
            raise BenchError(f"{path}: the LOIP source is not running at {start * 1e9:.2f} ns")
        found.append(signal.phasor_on_points(t, output, start, PERIODS) / (ref / abs(ref)))
    return found


def search(paths, root, parts):
    start = (trim.START, trim.START)
    up_i = (trim.START + trim.STEP, trim.START)
    up_q = (trim.START, trim.START + trim.STEP)
    out = {}

    # the four states, then again with the I trim and with the Q trim 16 codes up
    measured = simulate("search", timeline([full_states(start), full_states(up_i), full_states(up_q)]), paths, root)
    f, scale = trim.feedthrough(measured[:4])
    rail_i, rail_q = figures.rail_vectors(*measured[:4])
    g_i, g_q = rail_gains(measured[:4], measured[4:8], measured[8:12], trim.STEP)
    out["ft_untrimmed_dbc"] = trim.dbc(f, scale)
    out["trim_gain_i"] = trim.trim_gain(g_i, rail_i)
    out["trim_gain_q"] = trim.trim_gain(g_q, rail_q)
    out["trim_gain"] = max(out["trim_gain_i"], out["trim_gain_q"], key=lambda gain: abs(math.log(gain))
                           if gain > 0 else math.inf)
    emit(out)

    # a trim that cannot move the output leaves its gain row to judge the part
    try:
        d_i, d_q = trim.solve(f, g_i, g_q)
    except trim.TrimError as error:
        print(f"trim bench: no search: {error}", file=sys.stderr)
        return

    # the four roundings of the real solution, and at typical the floor rounding 4 codes up on each rail
    candidates, out_of_range = trim.roundings(d_i, d_q)
    if out_of_range:
        print(f"trim bench: the solution ({trim.START + d_i:.2f}, {trim.START + d_q:.2f}) is outside 0..63",
              file=sys.stderr)
    floor = candidates[0]
    groups = [full_states(codes) for codes in candidates]
    if "checks" in parts:
        offsets = ((floor[0] + away(floor[0]), floor[1]), (floor[0], floor[1] + away(floor[1])))
        groups += [full_states(offsets[0]), full_states(offsets[1])]
    measured2 = simulate("roundings", timeline(groups), paths, root)
    found = {codes: trim.feedthrough(measured2[4 * k:4 * k + 4])[0] for k, codes in enumerate(candidates)}
    kept = trim.best(found)
    predicted = trim.predict(f, g_i, g_q, kept)
    out = {"trim_i": kept[0], "trim_q": kept[1], "trim_target_i": trim.START + d_i, "trim_target_q": trim.START + d_q,
           "ft_trimmed_dbc": trim.dbc(found[kept], scale), "ft_predicted_dbc": trim.dbc(predicted, scale)}
    miss = trim.prediction_miss_db(found[kept], predicted, scale)
    out["prediction_miss_db"] = miss
    if note := trim.miss_note(miss):
        print(f"trim bench: {note}", file=sys.stderr)
    emit(out)

    # 4 codes off the floor rounding against 4 |g|, and the kept codes at the finer step
    if "checks" in parts:
        o_i = trim.gain(found[floor], trim.feedthrough(measured2[-8:-4])[0], away(floor[0]))
        o_q = trim.gain(found[floor], trim.feedthrough(measured2[-4:])[0], away(floor[1]))
        emit({"offset_err_pct": 100.0 * max(abs(abs(o) / abs(g) - 1.0) for o, g in ((o_i, g_i), (o_q, g_q)))})
        check_step(paths, root, kept, found[kept], scale)
    if "held" in parts:
        hold(paths, root, kept)


# 4 codes up, or down where up leaves the range
def away(code):
    return OFFSET if code + OFFSET < trim.CODES else -OFFSET


# the kept codes at the finer step
def check_step(paths, root, kept, coarse, scale):
    fine = simulate("fine", timeline([full_states(kept)]), paths, root, accuracy=FINE)
    f_fine, scale_fine = trim.feedthrough(fine)
    emit({"ft_fine_dbc": trim.dbc(f_fine, scale_fine), "fine_agree_dbc": trim.dbc(f_fine - coarse, scale)})


# the kept codes over temperature and supply
def hold(paths, root, kept):
    held = {}
    for label, temp, vdd in HELD:
        folder = os.path.join(paths["SIGNOFF_DIR"], f"held_{label}")
        os.makedirs(folder, exist_ok=True)
        header = held_header(paths["SIGNOFF_HEADER"], folder, temp, vdd)
        states = timeline([full_states(kept)])
        held[label] = trim.dbc(*trim.feedthrough(simulate(f"held_{label}", states, paths, root, header=header)))
    emit({f"ft_held_{label}_dbc": value for label, value in held.items()} | {"ft_held_dbc": max(held.values())})


def emit(values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise trim.TrimError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


PARTS = ("checks", "held")


def main(argv=None):
    parts = sys.argv[1:] if argv is None else argv
    if unknown := [part for part in parts if part not in PARTS]:
        print(f"usage: python -m calquad.trimbench [{'] ['.join(PARTS)}] (not {unknown[0]})", file=sys.stderr)
        return 2
    try:
        search(environment(), os.getcwd(), parts)
    except (BenchError, trim.TrimError, raw.RawError, signal.WindowError, figures.FigureError, OSError) as error:
        print(f"trim bench: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
