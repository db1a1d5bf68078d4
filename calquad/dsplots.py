"""The datasheet's curves: python -m calquad.dsplots SIGNOFF_FOLDER OUT_FOLDER RUN_NAME [SCHEMATIC_VALUES_CSV...]"""
import math
import os
import sys

import matplotlib
import numpy as np

from . import figures, model, post, raw, signal
from .datasheet import DatasheetError, core_source, load_configs, read_values
from .figures import FigureError
from .model import ModelError
from .signal import WindowError

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (7, 3.2)
DPI = 90
MAX_BYTES = 80_000
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
WAKE_CORNERS = ["tt", "ss_cold"]

# occupied bandwidth and adjacent-channel level of the QPSK record
OCCUPIED = 0.99
CHANNEL_HZ = 2e6
SPACING_HZ = 4e6
RBW_HZ = 100e3

# a recomputed figure further than this from the run's own values.csv is stale
WAKE_AGREE_NS = 0.01
EVM_AGREE_PCT = 1e-3


class PlotError(Exception):
    pass


def spectrum(samples, step):
    # power in each DFT bin, as a share of the record's mean power, so the bins sum to it
    samples = np.asarray(samples, dtype=complex)
    if samples.ndim != 1 or samples.size < 16:
        raise PlotError("a spectrum needs a one-dimensional record of 16 samples or more")
    count = samples.size
    power = np.abs(np.fft.fftshift(np.fft.fft(samples))) ** 2 / count ** 2
    freqs = np.fft.fftshift(np.fft.fftfreq(count, step))
    return freqs, power


def occupied_band(freqs, power, fraction=OCCUPIED):
    # the band that leaves (1 - fraction) / 2 of the power on each side
    total = np.sum(power)
    if not total > 0:
        raise PlotError("the record has no power")
    cumulative = np.cumsum(power) / total
    tail = (1.0 - fraction) / 2
    low = freqs[np.searchsorted(cumulative, tail)]
    high = freqs[np.searchsorted(cumulative, 1.0 - tail)]
    return float(low), float(high)


def band_power(freqs, power, centre, width):
    inside = (freqs >= centre - width / 2) & (freqs < centre + width / 2)
    if not np.any(inside):
        raise PlotError(f"no bin inside {width / 1e6:g} MHz at {centre / 1e6:+g} MHz")
    if centre - width / 2 < freqs[0] or centre + width / 2 > freqs[-1]:
        raise PlotError(f"the channel at {centre / 1e6:+g} MHz runs past the spectrum's edge")
    return float(np.sum(power[inside]))


def adjacent_dbc(freqs, power, width=CHANNEL_HZ, spacing=SPACING_HZ):
    # power in each adjacent channel over the power in the carrier's own channel
    main = band_power(freqs, power, 0.0, width)
    if not main > 1e-12 * np.sum(power):
        raise PlotError("no power in the carrier's channel")
    lower = band_power(freqs, power, -spacing, width) / main
    upper = band_power(freqs, power, spacing, width) / main
    return tuple(10 * math.log10(max(share, 1e-30)) for share in (lower, upper))


def caption(what, source, run_name):
    return f"{what}\n{source}, {run_name}"


def save(fig, out, name):
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, name)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        os.remove(path)
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    return path


def model_parts(signoff):
    folder = os.path.join(signoff, "calquad", "spec", "model", "tt")
    return model.fit(folder), f"model ({core_source(folder)})"


def codes_plot(parts, source, run_name, out):
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    codes = np.arange(8)
    for rail, key, mark in (("I", "table_i", "o-"), ("Q", "table_q", "s--")):
        table = parts[key]
        left.plot(codes, np.abs(table) * 1e3, mark, ms=4, lw=1, label=f"{rail} rail")
        right.plot(codes, np.degrees(np.angle(table)), mark, ms=4, lw=1, label=f"{rail} rail")
    left.set_ylabel("amplitude at 50 ohm (mV peak)")
    right.set_ylabel("phase against LOIP (degrees)")
    right.set_yticks(range(-180, 181, 90))
    for ax in (left, right):
        ax.set_xlabel("code")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    fig.suptitle(caption("Per-code rail phasors at tt, the other rail's LO at rest", source, run_name), fontsize=9)
    fig.tight_layout()
    return save(fig, out, "codes.png")


def wake_curves(signoff, corner):
    folder = os.path.join(signoff, "calquad", "spec", "tx", corner)
    main = raw.read_one(os.path.join(folder, "tx.raw"))
    reference = raw.read_one(os.path.join(folder, "tx_ref.raw"))
    vdd = float(np.median(main["v(vdd)"][len(main.time) // 2:]))
    edges = signal.rising_edges(main.time, main["v(en)"], vdd / 2)
    if edges.size != 1:
        raise PlotError(f"tx at {corner}: {edges.size} enable edges, one expected")
    final = post.settled(reference, reference.time[-1])
    stop = edges[0] + post.WAKE_SPAN + model.PERIOD
    centres, envelope = signal.envelope(main.time, main["v(load)"], edges[0], stop)
    wake = figures.wake_time(centres, envelope, edges[0], final, post.WAKE_SPAN)
    level = 20 * np.log10(np.maximum(envelope, 1e-12) / final)
    return (centres - edges[0]) * 1e9, level, wake * 1e9, core_source(folder)


def wake_plot(signoff, values, run_name, out):
    fig, ax = plt.subplots(figsize=SIZE)
    sources, marks = set(), []
    for corner in WAKE_CORNERS:
        times, level, wake, source = wake_curves(signoff, corner)
        if ("wake", corner) not in values:
            raise PlotError(f"values.csv has no wake row at {corner}")
        recorded = values[("wake", corner)][0]
        if abs(wake - recorded) > WAKE_AGREE_NS:
            raise PlotError(f"tx at {corner}: wake-up {wake:.3f} ns from the raw file, {recorded:.3f} ns in values.csv")
        sources.add(source)
        line, = ax.plot(times, level, lw=1, label=f"{corner}, wake-up {wake:.1f} ns")
        ax.axvline(wake, color=line.get_color(), lw=0.8, ls=":")
        marks.append(wake)
    if len(sources) != 1:
        raise PlotError(f"the tx runs mix sources {sorted(sources)}")
    ax.axhspan(-1, 1, color="0.85", zorder=0, label="within 1 dB of the final envelope")
    ax.set_ylim(-20, 4)
    ax.set_xlim(0, post.WAKE_SPAN * 1e9)
    ax.set_xlabel("time from EN rising (ns)")
    ax.set_ylabel("envelope over final (dB)")
    ax.set_title(caption("tx bench wake-up at code (0,0)", sources.pop(), run_name), fontsize=9)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    return save(fig, out, "wake.png"), marks


def qpsk_plot(parts, source, values, run_name, out):
    received = parts["received"]
    points = model.ideal(parts["codes"])
    evm = model.evm_pct(received, points)
    if ("evm", "tt") not in values:
        raise PlotError("values.csv has no evm row at tt")
    recorded = values[("evm", "tt")][0]
    if abs(evm - recorded) > EVM_AGREE_PCT:
        raise PlotError(f"EVM {evm:.4f} % from the model, {recorded:.4f} % in values.csv")
    gain = np.sum(received * np.conj(points)) / np.sum(np.abs(points) ** 2)
    error = 100 * np.abs(received - gain * points) / math.sqrt(np.mean(np.abs(gain * points) ** 2))

    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [1, 1.6]})
    ideal = gain * np.array([1 + 1j, -1 + 1j, -1 - 1j, 1 - 1j])
    left.plot(ideal.real * 1e3, ideal.imag * 1e3, "o", mfc="none", color="0.5", ms=12, label="ideal, fitted gain")
    left.plot(received.real * 1e3, received.imag * 1e3, ".", ms=3, label="received")
    limit = 1.3 * np.max(np.abs(received)) * 1e3
    left.set_xlim(-limit, limit)
    left.set_ylim(-limit, limit)
    left.set_aspect("equal")
    left.axhline(0, color="k", lw=0.5)
    left.axvline(0, color="k", lw=0.5)
    left.set_xlabel("I (mV)")
    left.set_ylabel("Q (mV)")
    left.legend(fontsize=6, loc="center")
    right.plot(np.arange(received.size), error, lw=0.6)
    right.set_ylim(0, None)
    right.set_xlabel("symbol")
    right.set_ylabel("error vector (% of RMS ideal)")
    right.grid(alpha=0.3)
    fig.suptitle(caption(f"QPSK at 2 Msym/s, 1,000 symbols at tt with the tail noise estimate, EVM {evm:.2f} %",
                         source, run_name), fontsize=9)
    fig.tight_layout()
    return save(fig, out, "qpsk.png"), evm


def spectrum_plot(parts, source, run_name, out):
    samples, step = model.waveform(parts["table_i"], parts["table_q"], parts["codes"], parts["delay"], parts["tau"],
                                   parts["wake_times"], parts["wake_gain"])
    freqs, power = spectrum(samples, step)
    low, high = occupied_band(freqs, power)
    lower, upper = adjacent_dbc(freqs, power)

    # 100 kHz bins relative to the whole record's power
    per_bin = int(round(RBW_HZ * samples.size * step))
    usable = (power.size // per_bin) * per_bin
    binned = power[:usable].reshape(-1, per_bin).sum(axis=1) / np.sum(power)
    centres = freqs[:usable].reshape(-1, per_bin).mean(axis=1)

    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(centres / 1e6, 10 * np.log10(np.maximum(binned, 1e-15)), lw=0.7)
    for centre in (-SPACING_HZ, 0.0, SPACING_HZ):
        ax.axvspan((centre - CHANNEL_HZ / 2) / 1e6, (centre + CHANNEL_HZ / 2) / 1e6, color="0.85", zorder=0)
    for edge in (low, high):
        ax.axvline(edge / 1e6, color="k", lw=0.8, ls=":")
    ax.set_xlim(-32, 32)
    ax.set_ylim(-70, 0)
    ax.set_xlabel("offset from the carrier (MHz)")
    ax.set_ylabel("dB of total power in 100 kHz")
    ax.text(0.01, 0.97, f"99 % occupied bandwidth {(high - low) / 1e6:.1f} MHz (dotted)\n"
            f"adjacent channel, 2 MHz at ±4 MHz over 2 MHz at the carrier (shaded): "
            f"lower {lower:.1f} dBc, upper {upper:.1f} dBc", transform=ax.transAxes, fontsize=7, va="top")
    ax.set_title(caption("Spectrum of the same QPSK record at tt, square pulses, noise left out", source, run_name),
                 fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    return save(fig, out, "spectrum.png"), (high - low, lower, upper)


def pout_by_corner(values, folder, expected):
    found = {}
    for corner in CORNERS:
        if ("pout", corner) not in values:
            continue
        source = core_source(os.path.join(folder, "tx", corner))
        if source != expected:
            raise PlotError(f"{folder}: tx at {corner} ran on the {source}, not the {expected}")
        found[corner] = values[("pout", corner)][0]
    return found


def schematic_pout(paths):
    if not paths:
        raise PlotError("pout_corners.png needs the values.csv of a tx --schematic run; none was given")
    found = {}
    for path in paths:
        for corner, value in pout_by_corner(read_values(path), os.path.dirname(path), "schematic").items():
            if corner in found:
                raise PlotError(f"pout at {corner} appears in two schematic values files")
            found[corner] = value
    return found


def pout_limits(root):
    # every row on the tx bench's output power, with the corners it holds at
    limits = [(row.name, row.low, row.corners) for _, rows in load_configs(root) for row in rows
              if (row.bench, row.figure) == ("tx", "pout_dbm") and row.low is not None]
    if not limits:
        raise PlotError("no row sets a floor on tx.pout_dbm")
    return limits


def pout_plot(signoff, schematic_paths, run_name, out, root="."):
    limits = pout_limits(root)
    folder = os.path.join(signoff, "calquad", "spec")
    extracted = pout_by_corner(read_values(os.path.join(folder, "values.csv")), folder, "extracted core")
    schematic = schematic_pout(schematic_paths)
    if missing := [corner for corner in CORNERS if corner not in extracted or corner not in schematic]:
        raise PlotError(f"pout_corners.png: no schematic and extracted pair at {', '.join(missing)}")
    fig, (ax, right) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [1.7, 1]})
    x = np.arange(len(CORNERS))
    ax.plot(x, [schematic[c] for c in CORNERS], "s--", ms=5, lw=1, label="schematic")
    ax.plot(x, [extracted[c] for c in CORNERS], "o-", ms=5, lw=1, label="extracted core")
    for name, low, corners in limits:
        if set(CORNERS) <= set(corners):
            ax.axhline(low, color="r", lw=0.8, label=f"{name}, at least {low:g} dBm")
        else:
            where = [CORNERS.index(c) for c in corners if c in CORNERS]
            ax.plot(where, [low] * len(where), "v", color="r", ms=6, label=f"{name}, at least {low:g} dBm")
    ax.set_xticks(x, CORNERS)
    every = [low for _, low, _ in limits] + list(schematic.values()) + list(extracted.values())
    ax.set_ylim(math.floor(min(every)) - 1, math.ceil(max(every)) + 1)
    ax.set_ylabel("output power into 50 ohm (dBm)")
    ax.legend(fontsize=7, loc="lower left")
    ax.grid(alpha=0.3)
    right.bar(x, [extracted[c] - schematic[c] for c in CORNERS], width=0.5)
    right.set_xticks(x, CORNERS, fontsize=8)
    right.set_ylabel("extracted minus schematic (dB)")
    right.grid(alpha=0.3)
    fig.suptitle(caption("tx bench output power, the lowest of 8 symbols", "schematic against extracted core",
                         run_name), fontsize=9)
    fig.tight_layout()
    return save(fig, out, "pout_corners.png"), {c: (schematic[c], extracted[c]) for c in CORNERS}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    signoff, out, run_name, schematic_paths = argv[0], argv[1], argv[2], argv[3:]
    os.makedirs(out, exist_ok=True)
    errors = (raw.RawError, WindowError, FigureError, ModelError, DatasheetError, PlotError, KeyError, OSError)
    failed = 0

    try:
        values = read_values(os.path.join(signoff, "calquad", "spec", "values.csv"))
    except errors as error:
        print(f"dsplots: FAILED: {error}", file=sys.stderr)
        return 1

    fitted = {}

    def tt_model():
        if "tt" not in fitted:
            fitted["tt"] = model_parts(signoff)
        return fitted["tt"]

    steps = [
        ("codes", lambda: (codes_plot(*tt_model(), run_name, out), "")),
        ("wake", lambda: wake_plot(signoff, values, run_name, out)),
        ("qpsk", lambda: qpsk_plot(*tt_model(), values, run_name, out)),
        ("spectrum", lambda: spectrum_plot(*tt_model(), run_name, out)),
        ("pout_corners", lambda: pout_plot(signoff, schematic_paths, run_name, out)),
    ]
    for name, step in steps:
        try:
            path, figure = step()
        except errors as error:
            # an older plot of the same name would pass for this run's, so it goes
            stale = os.path.join(out, f"{name}.png")
            if os.path.exists(stale):
                os.remove(stale)
            print(f"dsplots {name}: FAILED: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{path}: {describe(name, figure)}")
    return 1 if failed else 0


def describe(name, figure):
    if name == "wake":
        return "wake-up " + ", ".join(f"{corner} {value:.2f} ns" for corner, value in zip(WAKE_CORNERS, figure))
    if name == "qpsk":
        return f"EVM {figure:.3f} %"
    if name == "spectrum":
        width, lower, upper = figure
        return (f"99 % occupied bandwidth {width / 1e6:.2f} MHz, "
                f"adjacent channel lower {lower:.2f} dBc, upper {upper:.2f} dBc")
    if name == "pout_corners":
        return ", ".join(f"{corner} {a:.2f} (schematic) {b:.2f} (extracted) dBm" for corner, (a, b) in figure.items())
    return "written"


if __name__ == "__main__":
    sys.exit(main())
