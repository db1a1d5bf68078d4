"""LO input range from a sweep of the core bench: python -m calquad.lorange SWEEP_FOLDER OUT_RST OUT_PNG"""
import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BENCH = "core"
PARAMETER = "lo_amp"
ROW = "rail_amplitude"
CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98}
NOMINAL = 0.4
BAND_DB = 0.5
FIGURES = ("amp_mv", "lo_cross_i_v", "lo_cross_q_v", "lo_high_ip", "lo_high_in", "lo_high_qp", "lo_high_qn")
LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
FAILED = f"post {BENCH}: FAILED:"
FINISHED = "Total elapsed time"
EXTRACTED = "extracted by Magic"


class RangeError(Exception):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RangeError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RangeError(f"{where}: {text!r} is not finite")
    return value


# the row's figure at each point that signoff could value, keyed by corner and the drive as written
def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise RangeError(f"no values.csv at {path}")
    points = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RangeError(f"{path}: not a values.csv of signoff (columns {reader.fieldnames})")
        for record in reader:
            if record["row"] != ROW:
                continue
            match = re.fullmatch(rf"(\S+) {PARAMETER}=(\S+)", record["where"] or "")
            if not match:
                raise RangeError(f"{path}: the point {record['where']!r} is not CORNER {PARAMETER}=VALUE")
            if tuple(match.groups()) in points:
                raise RangeError(f"{path}: {record['where']} appears twice")
            points[match.groups()] = _number(record["value"], f"{path}, {record['where']}")
    return points


# the figures of one run, or the post's own reason when it found the circuit not working
def read_run(run):
    path = os.path.join(run, "post.log")
    if not os.path.isfile(path):
        raise RangeError(f"no post log at {path}")
    log = os.path.join(run, "run.log")
    if not os.path.isfile(log) or FINISHED not in open(log, errors="replace").read():
        raise RangeError(f"the simulation in {run} did not finish")
    values, failed = {}, None
    for line in open(path, errors="replace"):
        line = line.strip()
        if match := LINE.match(line):
            values[match.group(1)] = _number(match.group(2), f"{path}, {match.group(1)}")
        elif line.startswith(FAILED):
            failed = line[len(FAILED):].strip()
    if failed is not None:
        if values:
            raise RangeError(f"{path} holds figures and a failure")
        return {"failed": failed}
    if missing := [name for name in FIGURES if name not in values]:
        raise RangeError(f"{path} has no {', '.join(missing)}")
    return values


def netlist(run):
    path = os.path.join(run, "cells.spice")
    if not os.path.isfile(path):
        raise RangeError(f"no cells.spice in {run}")
    return "extracted" if EXTRACTED in open(path, errors="replace").read() else "schematic"


def load(folder):
    values = read_values(folder)
    runs = os.path.join(folder, "spec", BENCH)
    if not os.path.isdir(runs):
        raise RangeError(f"no run folders at {runs}")
    points = {}
    for name in sorted(os.listdir(runs)):
        match = re.fullmatch(rf"(.+)_{PARAMETER}_(.+)", name)
        if not match:
            raise RangeError(f"the run folder {name} is not CORNER_{PARAMETER}_VALUE")
        points[match.groups()] = os.path.join(runs, name)
    if stray := [f"{corner} {PARAMETER}={text}" for corner, text in values if (corner, text) not in points]:
        raise RangeError(f"values.csv has {stray[0]}, which has no run folder")

    # every corner at every drive of the sweep
    corners = {corner for corner, _ in points}
    if unknown := sorted(corners - set(CORNERS)):
        raise RangeError(f"corner {unknown[0]} has no VDD here (the sweep's corners are {', '.join(CORNERS)})")
    if missing := [corner for corner in CORNERS if corner not in corners]:
        raise RangeError(f"the sweep has no corner {missing[0]}")
    texts = {}
    for _, text in points:
        texts.setdefault(_number(text, PARAMETER), set()).add(text)
    if spelled := [sorted(spelling) for spelling in texts.values() if len(spelling) > 1]:
        raise RangeError(f"one drive is written as {' and '.join(spelled[0])}")
    drives = sorted(texts)
    if NOMINAL not in drives:
        raise RangeError(f"the sweep has no point at {PARAMETER}={NOMINAL}")

    table, sources = {}, set()
    for corner in CORNERS:
        for drive in drives:
            text = next(iter(texts[drive]))
            if (corner, text) not in points:
                raise RangeError(f"the sweep has no point {corner} {PARAMETER}={text}")
            run = points[corner, text]
            figures = read_run(run)
            sources.add(netlist(run))
            if (corner, text) in values:
                amp = values[corner, text]
                if "failed" in figures or abs(figures["amp_mv"] - amp) > 1e-4 * abs(amp) + 1e-3:
                    raise RangeError(f"{corner} {PARAMETER}={text}: values.csv holds amp_mv {amp}, "
                                     f"which the post log does not")
            table[corner, drive] = figures

    # signoff writes no values when a run failed, and all of them otherwise
    measured = sum("failed" not in figures for figures in table.values())
    if not values and measured == len(table):
        raise RangeError("values.csv holds no point, although every run has its figures")
    if values and len(values) != len(table):
        raise RangeError(f"values.csv holds {len(values)} of the {len(table)} points")
    if len(sources) != 1:
        raise RangeError("the runs mix extracted and schematic netlists")
    return drives, table, sources.pop()


def judge(drives, table):
    rows = {}
    for corner, vdd in CORNERS.items():
        reference = table[corner, NOMINAL].get("amp_mv")
        for drive in drives:
            values = table[corner, drive]
            if "failed" in values:
                rows[corner, drive] = {"cross": None, "db": None, "reasons": [f"no figures ({values['failed']})"]}
                continue
            cross = min(values["lo_cross_i_v"], values["lo_cross_q_v"])
            db = None if reference is None else 20 * math.log10(values["amp_mv"] / reference)
            reasons = []
            if cross < vdd / 2:
                reasons.append(f"crossing {cross:.3f} V under {vdd / 2:.2f} V")
            if db is not None and abs(db) > BAND_DB:
                reasons.append(f"amplitude {db:+.2f} dB")
            rows[corner, drive] = {"cross": cross, "db": db, "reasons": reasons}
    return rows


# the contiguous span of drives passing at every corner that holds the nominal drive
def span(drives, rows):
    def passes(drive):
        return all(not rows[corner, drive]["reasons"] for corner in CORNERS)

    if not passes(NOMINAL):
        return None
    low = high = drives.index(NOMINAL)
    while low > 0 and passes(drives[low - 1]):
        low -= 1
    while high < len(drives) - 1 and passes(drives[high + 1]):
        high += 1
    return low, high


def failures(drive, rows):
    return "; ".join(f"{corner}: {', '.join(rows[corner, drive]['reasons'])}"
                     for corner in CORNERS if rows[corner, drive]["reasons"])


def verdict(drives, rows, found):
    if found is None:
        return (f"There is no LO input range, because the {NOMINAL} V point itself fails "
                f"({failures(NOMINAL, rows)}).")
    low, high = found
    text = f"The LO input range is {drives[low]:g} to {drives[high]:g} V."
    for index, side in ((low - 1, "Below it"), (high + 1, "Above it")):
        if 0 <= index < len(drives):
            text += f" {side}, {drives[index]:g} V fails ({failures(drives[index], rows)})."
    if low == 0:
        text += f" The sweep reaches no lower than {drives[0]:g} V."
    if high == len(drives) - 1:
        text += f" The sweep reaches no higher than {drives[-1]:g} V."
    return text


def list_table(header, body, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for row in [header] + body:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return out


def write_rst(path, folder, png, drives, table, rows, found, source):
    lines = [f".. Generated by make lo-range from {folder}, not edited by hand.", "",
             "LO input range", "==============", "",
             f"The core bench (signoff/core.toml, {source} core) was run at each LO drive, given as the peak",
             "open-circuit voltage of each source behind its 50 ohm. A rail's crossing is the mean level at",
             "which its two lines cross at the quad gates, and a line's high share is the part of the time",
             "it spends above VDD/2. Both are taken over the four windows of the amplitudes. A drive passes",
             "when, at every corner, both rails cross at or above VDD/2 and amp_mv is within",
             f"{BAND_DB} dB of its value at {NOMINAL} V. A run whose post script failed has no figures",
             "and fails.", "", verdict(drives, rows, found), ""]
    body = []
    for corner in CORNERS:
        for drive in drives:
            values, row = table[corner, drive], rows[corner, drive]
            status = "pass" if not row["reasons"] else ", ".join(row["reasons"])
            if "failed" in values:
                body.append([corner, f"{drive:g}"] + [""] * 8 + [status])
                continue
            highs = [f"{100 * values[f'lo_high_{line}']:.1f}" for line in ("ip", "in", "qp", "qn")]
            db = "" if row["db"] is None else f"{row['db']:+.2f}"
            body.append([corner, f"{drive:g}", f"{values['lo_cross_i_v']:.3f}", f"{values['lo_cross_q_v']:.3f}",
                         *highs, f"{values['amp_mv']:.1f}", db, status])
    header = ["Corner", "LO drive (V)", "Crossing I (V)", "Crossing Q (V)", "LOI_P high (%)", "LOI_N high (%)",
              "LOQ_P high (%)", "LOQ_N high (%)", "amp_mv (mV)", f"Against {NOMINAL} V (dB)", "Status"]
    lines += list_table(header, body, "8 7 8 8 7 7 7 7 8 8 25")
    lines += ["", f".. image:: {os.path.relpath(png, os.path.dirname(os.path.abspath(path)))}", ""]
    with open(path, "w") as stream:
        stream.write("\n".join(lines))


def write_png(path, drives, rows, found, title):
    fig, (left, right) = plt.subplots(1, 2, figsize=(7, 3.5), dpi=90)
    fig.suptitle(title, fontsize=9)
    for corner, vdd in CORNERS.items():
        measured = [drive for drive in drives if rows[corner, drive]["cross"] is not None]
        line, = left.plot(measured, [rows[corner, drive]["cross"] for drive in measured], "o-", ms=3, label=corner)
        color = line.get_color()
        left.axhline(vdd / 2, color=color, ls="--", lw=0.8)
        rated = [drive for drive in measured if rows[corner, drive]["db"] is not None]
        right.plot(rated, [rows[corner, drive]["db"] for drive in rated], "o-", ms=3, color=color, label=corner)

        # runs without figures at the foot of both panels
        dead = [drive for drive in drives if rows[corner, drive]["cross"] is None]
        for ax in (left, right):
            ax.plot(dead, [0.03] * len(dead), "x", color=color, transform=ax.get_xaxis_transform())
    right.axhspan(-BAND_DB, BAND_DB, color="0.9", zorder=0)
    for ax in (left, right):
        ax.axvline(NOMINAL, color="k", lw=0.6)
        if found is not None:
            ax.axvspan(drives[found[0]], drives[found[1]], color="tab:green", alpha=0.08, zorder=0)
        ax.set_xlabel("LO drive, peak open-circuit (V)")
        ax.grid(alpha=0.3)
    left.set_ylabel("crossing, lower rail (V)")
    left.set_title("LO crossing (dashed: VDD/2, x: no figures)", fontsize=9)
    right.set_ylabel(f"amp_mv against {NOMINAL} V (dB)")
    right.set_title(f"amplitude ({BAND_DB} dB band shaded)", fontsize=9)
    right.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m calquad.lorange SWEEP_FOLDER OUT_RST OUT_PNG", file=sys.stderr)
        return 2
    folder, out_rst, out_png = argv
    try:
        drives, table, source = load(folder)
    except (RangeError, OSError) as error:
        print(f"lorange: FAILED: {error}", file=sys.stderr)
        return 1
    rows = judge(drives, table)
    found = span(drives, rows)
    write_rst(out_rst, os.path.normpath(folder), out_png, drives, table, rows, found, source)
    write_png(out_png, drives, rows, found, f"make lo-range, core bench, {source} core ({os.path.normpath(folder)})")
    print(verdict(drives, rows, found))
    if found is None:
        return 1
    print(f"lo_range_min_v = {drives[found[0]]:g}")
    print(f"lo_range_max_v = {drives[found[1]]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
