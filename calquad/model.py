"""Complex-baseband model of Calquad from its rail runs: python -m calquad.model FOLDER"""
import math
import os
import re
import sys

import numpy as np
from scipy import optimize

from . import figures, raw, signal
from .figures import FigureError, dbm
from .signal import F_LO, WindowError

PERIOD = 1.0 / F_LO
LOAD_OHM = figures.LOAD_OHM
FULL_CODE = [(7, 7), (7, 0), (0, 7), (0, 0)]
LINES = [f"v(t{rail}{j})" for rail in "iq" for j in range(7)]
FLOOR_V = 0.010
END_SPREAD_DB = 0.2

# the LOIP source is sin(0 amp 2.44g 0 0 0): a sine of phase 0 is cos(w t - 90 degrees)
LOIP_PHASE_DEG = 0.0
REFERENCE = np.exp(1j * (math.radians(LOIP_PHASE_DEG) - math.pi / 2))

# timelines of the three runs (bench/model), capture edges in seconds
# every window opens 40 ns or more after the operating point, once the lo buffers' release has settled
SETTLE_S = 40e-9
RAIL_I_FIRST = 184e-9
RAIL_Q_FIRST = 40e-9
CHECK_FIRST = 40e-9
SETTLED_PERIODS = 73
WINDOW_PERIODS = 10
WAKE_SPAN = 100e-9

# EVM record
SYMBOL_RATE = 2e6
SYMBOLS = 1000
SEED = 2440
CELLS_PER_RAIL = 7
NOISE_OHM = 1e3
NOISE_TOLERANCE = 0.01


class ModelError(Exception):
    pass


def load_phasor(plot, start, periods):
    return signal.phasor(plot.time, plot["v(load)"], start, periods) / REFERENCE


def _vdd(plot):
    v = plot["v(vdd)"]
    return float(np.median(v[len(v) // 2:]))


def _captures(plot, first, count):
    edges = signal.rising_edges(plot.time, plot["v(sclk)"], _vdd(plot) / 2)
    edges = edges[edges > first - 1e-9]
    if edges.size < count + 1:
        raise ModelError(f"{edges.size} capture edges from {first * 1e9:.0f} ns, {count + 1} needed")
    return edges[:count + 1]


def _check_codes(plot, windows, codes):
    # every line at a rail and each rail's count of high lines equal to its code
    vdd = _vdd(plot)
    lines = {name: plot[name] for name in LINES}
    figures.check_lines(plot.time, lines, windows, vdd)
    for (start, stop), (code_i, code_q) in zip(windows, codes):
        for rail, code in (("i", code_i), ("q", code_q)):
            high = sum(signal.mean_between(plot.time, plot[f"v(t{rail}{j})"], start, stop) > vdd / 2
                       for j in range(7))
            if high != code:
                raise ModelError(f"rail {rail.upper()} has {high} thermometer lines high where code {code} was sent "
                                 f"({start * 1e9:.1f}..{stop * 1e9:.1f} ns)")


def code_phasors(plot, first, codes):
    # one phasor a code over the last 10 LO periods before the next capture edge
    captures = _captures(plot, first, len(codes))
    windows = [(edge - WINDOW_PERIODS * PERIOD, edge) for edge in captures[1:]]
    if windows[0][0] < SETTLE_S:
        raise ModelError(f"the first window opens at {windows[0][0] * 1e9:.1f} ns, before the lo buffers settle")
    _check_codes(plot, windows, codes)
    return np.array([load_phasor(plot, start, WINDOW_PERIODS) for start, _ in windows]), captures


def rail_table(plot, rail, first, other=0):
    codes = [(k, other) if rail == "i" else (other, k) for k in range(8)]
    table, captures = code_phasors(plot, first, codes)
    if abs(table[7] - table[0]) < FLOOR_V:
        raise ModelError(f"rail {rail.upper()}: full-scale step of {abs(table[7] - table[0]) * 1e3:.2f} mV, "
                         "the rail did not start")

    # code 0 and code 7 differ only by the feedthrough, so a larger spread is a run that had not settled
    spread = 20.0 * math.log10(abs(table[0]) / abs(table[7]))
    if abs(spread) > END_SPREAD_DB:
        raise ModelError(f"rail {rail.upper()}: code 0 reads {spread:+.3f} dB against code 7, more than "
                         f"{END_SPREAD_DB} dB apart, so the run is not trusted")
    return table, captures


# superposition of the rails
def state(table_i, table_q, code_i, code_q):
    return table_i[code_i] + table_q[code_q]


def full_code_power_w(states):
    states = np.asarray(states, dtype=complex)
    return float(np.mean(np.abs(states) ** 2) / (2.0 * LOAD_OHM))


def to_dbm(watts):
    if watts <= 0:
        raise FigureError("zero output: no power to express in dBm")
    return 10.0 * math.log10(watts / 1e-3)


def iq_phase_deg(table_i, table_q):
    span_i, span_q = table_i[7] - table_i[0], table_q[7] - table_q[0]
    if abs(span_i) == 0 or abs(span_q) == 0:
        raise FigureError("a rail has no full-scale step")
    return math.degrees(np.angle(span_q / span_i))


def feedthrough_dbc(states):
    states = np.asarray(states, dtype=complex)
    return 20.0 * math.log10(max(abs(np.mean(states)), 1e-30) / np.mean(np.abs(states)))


# first-order code step: the mean of the step response over [a, b] after the edge
def step_mean(a, b, delay, tau):
    def integral(x):
        x = np.maximum(x - delay, 0.0)
        return x - tau * (1.0 - np.exp(-x / tau))
    return (integral(b) - integral(a)) / (b - a)


def fit_step(plot, captures, table, previous):
    # one-period phasors over the 8 ns after each capture edge of the code sweep
    starts, rows = [], []
    for k, edge in enumerate(captures[:-1]):
        old = previous if k == 0 else table[k - 1]
        new = table[k]
        if abs(new - old) < FLOOR_V / 10:
            continue
        for m in range(int((captures[k + 1] - edge) / PERIOD) - 1):
            start = edge + m * PERIOD
            rows.append((start - edge, old, new, load_phasor(plot, start, 1)))
    if not rows:
        raise ModelError("no code step to fit")
    a = np.array([row[0] for row in rows])
    old = np.array([row[1] for row in rows])
    new = np.array([row[2] for row in rows])
    seen = np.array([row[3] for row in rows])

    def residual(parameters):
        delay, tau = parameters
        model = old + (new - old) * step_mean(a, a + PERIOD, delay, tau)
        error = (seen - model) / np.abs(new - old)
        return np.concatenate((error.real, error.imag))

    # a coarse grid first, because the one-period phasors give the fit local minima
    grid = [(delay, tau) for delay in np.arange(0.0, 4e-9, 50e-12) for tau in np.geomspace(10e-12, 2e-9, 16)]
    start = min(grid, key=lambda parameters: float(np.sum(residual(parameters) ** 2)))
    fit = optimize.least_squares(residual, x0=start, bounds=((0.0, 5e-12), (4e-9, 4e-9)), x_scale=(1e-9, 1e-9))
    if not fit.success:
        raise ModelError("the code-step fit did not converge")
    delay, tau = fit.x
    return float(delay), float(tau)


def wake_envelope(plot):
    vdd = _vdd(plot)
    t = plot.time
    falls = signal.rising_edges(t, -plot["v(en)"], -vdd / 2)
    rises = signal.rising_edges(t, plot["v(en)"], vdd / 2)
    if falls.size != 1 or rises.size != 1 or not falls[0] < rises[0]:
        raise ModelError(f"rail run I: {falls.size} falling and {rises.size} rising enable edges, one of each expected")
    stop = falls[0] - 0.5e-9
    if stop - SETTLED_PERIODS * PERIOD < SETTLE_S:
        raise ModelError(f"rail run I: the settled window opens at {(stop - SETTLED_PERIODS * PERIOD) * 1e9:.1f} ns, "
                         "before the lo buffers settle")
    settled = abs(load_phasor(plot, stop - SETTLED_PERIODS * PERIOD, SETTLED_PERIODS))
    centres, envelope = signal.envelope(t, plot["v(load)"], rises[0], rises[0] + WAKE_SPAN + PERIOD)
    wake = figures.wake_time(centres, envelope, rises[0], settled, span=WAKE_SPAN)
    return centres - rises[0], envelope / settled, settled, wake


def read_noise(path):
    # the unit current and the cell's differential output noise current, both in A
    if not os.path.isfile(path):
        raise ModelError(f"no noise log at {path}")
    text = open(path, errors="replace").read()
    values = {}
    for name in ("i(vop)", "i(von)", "onoise_total"):
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ModelError(f"{path}: {len(found)} values of {name}, one expected")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ModelError(f"{path}: {name} = {found[0]!r} is not a number") from None
    unit = abs(values["i(vop)"] + values["i(von)"])
    if not 50e-6 < unit < 1e-3:
        raise ModelError(f"{path}: the tail cell carries {unit * 1e6:.1f} uA, not a unit current")
    if not 0 < values["onoise_total"] < 1.0:
        raise ModelError(f"{path}: onoise_total {values['onoise_total']} is not a noise voltage")
    return unit, values["onoise_total"] / NOISE_OHM


# own noise from the cell on held bias lines, the bias's share from what the real bias adds to it
def split_noise(real, held):
    unit, total = real
    held_unit, own = held
    if abs(held_unit - unit) > 5e-3 * unit:
        raise ModelError(f"the noise runs carry {unit * 1e6:.2f} and {held_unit * 1e6:.2f} uA, "
                         "not one operating point")
    share = total ** 2 - own ** 2
    if share < -NOISE_TOLERANCE * total ** 2:
        raise ModelError(f"the cell on held bias lines is noisier ({own:.4g} A) than on the real bias ({total:.4g} A)")
    return unit, own, math.sqrt(max(share, 0.0))


# relative noise of a rail at full code, over its 7 Iu
# the cells' own noise adds in power, but the bias moves all fourteen cells together, so its share adds in amplitude
def rail_noise(unit, own, bias):
    own_rail = math.sqrt(CELLS_PER_RAIL) * own / (CELLS_PER_RAIL * unit)
    bias_rail = CELLS_PER_RAIL * bias / (CELLS_PER_RAIL * unit)
    return own_rail, bias_rail


def relative_db(ratio):
    # a share of zero prints as -300 dBc rather than failing
    return 20.0 * math.log10(max(ratio, 1e-15))


def qpsk_record(symbols=SYMBOLS, seed=SEED):
    bits = np.random.default_rng(seed).integers(0, 2, size=(symbols, 2))
    return [(7 * int(i), 7 * int(q)) for i, q in bits]


def ideal(codes):
    return np.array([complex(2 * (i > 0) - 1, 2 * (q > 0) - 1) for i, q in codes])


def burst(table_i, table_q, codes, delay, tau, wake_times, wake_gain, noise_own, noise_bias, seed=SEED + 1):
    # integrate-and-dump over each symbol, the receiver matched to the DAC's square pulse
    symbol = 1.0 / SYMBOL_RATE
    values = np.array([state(table_i, table_q, i, q) for i, q in codes])
    previous = np.concatenate((values[:1], values[:-1]))
    held = values + (previous - values) * (1.0 - step_mean(0.0, symbol, delay, tau))

    # the burst opens with the wake envelope, its code already set while asleep
    # the envelope is rail run I's, after EN was low for about 10 ns, a shorter sleep than in use
    inside = wake_times < symbol
    gain = (np.sum(wake_gain[inside]) * PERIOD + (symbol - np.count_nonzero(inside) * PERIOD)) / symbol
    held[0] = values[0] * gain

    # tail noise, one draw a symbol of the .noise runs' integrated noise
    # only an estimate, because ngspice has no periodic noise analysis to mix it by the lo
    # own noise goes along each rail's axis, the bias's share is one common change of every tail current
    half_i = (table_i[7] - table_i[0]) / 2
    half_q = (table_q[7] - table_q[0]) / 2
    level_i = np.array([(2 * i - 7) / 7 for i, _ in codes])
    level_q = np.array([(2 * q - 7) / 7 for _, q in codes])
    draw = np.random.default_rng(seed).standard_normal((len(codes), 3))
    own = half_i * noise_own * draw[:, 0] + half_q * noise_own * draw[:, 1]
    common = (half_i * level_i + half_q * level_q) * noise_bias * draw[:, 2]
    return held + own + common


# RMS error over RMS ideal after the least-squares complex gain; no mirror, so a swapped rail shows
def evm_pct(received, points):
    received = np.asarray(received, dtype=complex)
    points = np.asarray(points, dtype=complex)
    gain = np.sum(received * np.conj(points)) / np.sum(np.abs(points) ** 2)
    error = received - gain * points
    return 100.0 * math.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(gain * points) ** 2))


def waveform(table_i, table_q, codes, delay, tau, wake_times, wake_gain, per_symbol=256):
    # the baseband's mean over each sample interval, each code step first order, the first symbol under the wake
    symbol = 1.0 / SYMBOL_RATE
    step = symbol / per_symbol
    values = np.array([state(table_i, table_q, i, q) for i, q in codes])
    previous = np.concatenate((values[:1], values[:-1]))
    starts = np.arange(per_symbol) * step
    reached = step_mean(starts, starts + step, delay, tau)
    samples = previous[:, None] + (values - previous)[:, None] * reached[None, :]
    samples[0] = values[0] * np.interp(starts + step / 2, wake_times, wake_gain, right=1.0)
    return samples.ravel(), step


def fit(folder):
    rail_i = raw.read_one(os.path.join(folder, "rail_i", "rail_i.raw"))
    rail_q = raw.read_one(os.path.join(folder, "rail_q", "rail_q.raw"))
    check = raw.read_one(os.path.join(folder, "check", "check.raw"))
    unit, own, bias = split_noise(read_noise(os.path.join(folder, "noise", "run.log")),
                                  read_noise(os.path.join(folder, "noise_held", "run.log")))

    # tables
    table_i, captures_i = rail_table(rail_i, "i", RAIL_I_FIRST)
    table_q, _ = rail_table(rail_q, "q", RAIL_Q_FIRST)
    model_states = [state(table_i, table_q, i, q) for i, q in FULL_CODE]
    check_states, _ = code_phasors(check, CHECK_FIRST, FULL_CODE)
    if min(abs(s) for s in check_states) < FLOOR_V:
        raise ModelError("check run: a full-code state under 10 mV, the circuit did not start")

    # time behaviour
    times, gains, settled, wake = wake_envelope(rail_i)
    delay, tau = fit_step(rail_i, captures_i, table_i, previous=table_i[7])

    # QPSK burst at 2 Msym/s, with the noise estimate
    noise_own, noise_bias = rail_noise(unit, own, bias)
    codes = qpsk_record()
    received = burst(table_i, table_q, codes, delay, tau, times, gains, noise_own, noise_bias)
    return {"table_i": table_i, "table_q": table_q, "model_states": model_states, "check_states": check_states,
            "wake_times": times, "wake_gain": gains, "settled": settled, "wake": wake, "delay": delay, "tau": tau,
            "unit": unit, "noise_own": noise_own, "noise_bias": noise_bias, "codes": codes, "received": received}


def run(folder):
    parts = fit(folder)
    table_i, table_q = parts["table_i"], parts["table_q"]
    pout_model = to_dbm(full_code_power_w(parts["model_states"]))
    pout_check = to_dbm(full_code_power_w(parts["check_states"]))
    values = {
        "pout_err_db": abs(pout_model - pout_check),
        "pout_model_dbm": pout_model,
        "pout_check_dbm": pout_check,
        "iq_phase_deg": iq_phase_deg(table_i, table_q),
        "evm_pct": evm_pct(parts["received"], ideal(parts["codes"])),
        "ft_model_dbc": feedthrough_dbc(parts["model_states"]),
        "ft_check_dbc": feedthrough_dbc(parts["check_states"]),
        "wake_model_ns": parts["wake"] * 1e9,
        "step_delay_ps": parts["delay"] * 1e12,
        "step_tau_ps": parts["tau"] * 1e12,
        "noise_own_dbc": relative_db(parts["noise_own"]),
        "noise_bias_dbc": relative_db(parts["noise_bias"]),
        "noise_dbc": relative_db(math.hypot(parts["noise_own"], parts["noise_bias"])),
        "unit_ua": parts["unit"] * 1e6,
        "settled_dbm": dbm(parts["settled"]),
    }
    for rail, table in (("i", table_i), ("q", table_q)):
        for k in range(8):
            values[f"s{rail}{k}_mv"] = abs(table[k]) * 1e3
            values[f"s{rail}{k}_deg"] = math.degrees(np.angle(table[k]))
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m calquad.model FOLDER", file=sys.stderr)
        return 2
    try:
        values = run(argv[0])
    except (raw.RawError, WindowError, FigureError, ModelError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"model: FAILED: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
