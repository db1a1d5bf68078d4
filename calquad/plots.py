"""Envelope and constellation plots of a tx run."""
import os
import sys

import matplotlib
import numpy as np

from . import post, raw, signal

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m calquad.plots RUN_FOLDER OUT_FOLDER SOURCE", file=sys.stderr)
        return 2
    folder, out, source = argv
    plot = raw.read_one(os.path.join(folder, "tx.raw"))
    t = plot.time
    vdd = float(np.median(plot["v(vdd)"]))

    # envelope
    centres, envelope = signal.envelope(t, plot["v(load)"], t[0], t[-1])
    fig, ax = plt.subplots(figsize=(7, 3.2), dpi=90)
    ax.plot(centres * 1e9, envelope * 1e3, lw=1, label="load envelope (mV peak)")
    ax.plot(t * 1e9, plot["v(en)"] / vdd * envelope.max() * 1e3 * 1.05, lw=0.8, ls="--", label="EN (scaled)")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("mV peak at 50 ohm")
    ax.set_title(f"tx bench, wake and 8 QPSK symbols ({source})", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    os.makedirs(out, exist_ok=True)
    fig.savefig(os.path.join(out, "tx_envelope.png"))
    plt.close(fig)

    # constellation
    clock = signal.rising_edges(t, plot["v(sclk)"], vdd / 2)
    t_en = signal.rising_edges(t, plot["v(en)"], vdd / 2)[0]
    captures = clock[clock > t_en + post.WAKE_SPAN - 1e-9][:8]
    if captures.size != len(post.QPSK):
        print(f"plots: {captures.size} symbol capture edges after the wake window, {len(post.QPSK)} expected",
              file=sys.stderr)
        return 1
    symbols = [post.load_phasor(plot, edge + 10e-9, 73) for edge in captures]
    fig, ax = plt.subplots(figsize=(3.6, 3.6), dpi=90)
    for (i, q), symbol in zip(post.QPSK, symbols):
        ax.plot(symbol.real * 1e3, symbol.imag * 1e3, "o")
        ax.annotate(f"({i},{q})", (symbol.real * 1e3, symbol.imag * 1e3), fontsize=7)
    limit = 1.3 * max(abs(symbol) for symbol in symbols) * 1e3
    ax.set_xlim(-limit, limit)
    ax.set_ylim(-limit, limit)
    ax.axhline(0, color="k", lw=0.5)
    ax.axvline(0, color="k", lw=0.5)
    ax.set_aspect("equal")
    ax.set_xlabel("Re (mV)")
    ax.set_ylabel("Im (mV)")
    ax.set_title(f"QPSK symbols at the load ({source})", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "tx_constellation.png"))
    plt.close(fig)
    print(f"plots from {folder} written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
