"""The core with wire resistance: the rail drop and the amplitude against the capacitance-only run.

python -m calquad.rccheck drop [FOLDER]
python -m calquad.rccheck compare RC_OUT C_OUT
"""
import math
import os
import re
import sys

from . import raw, signal
from .signal import WindowError

MAX_DROP_MV = 2.0
MAX_AMP_PCT = 1.0
# two rails at the bottom of the 1.8-2.3 mA tail window; less means the tail did not start
MIN_IDD_MA = 3.6
NETLIST = "cells.spice"
CELL = "core"
GROUND = "vss"
PREFIX = "xdut."
CORNER = "tt"


class CheckError(Exception):
    pass


def _lines(path):
    if not os.path.isfile(path):
        raise CheckError(f"no netlist at {path}")
    joined = []
    for line in open(path, encoding="ascii", errors="replace"):
        line = line.strip()
        if line.startswith("+"):
            if not joined:
                raise CheckError(f"{path}: a continuation line opens the file")
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def _size(word, path, device):
    try:
        value = float(word)
    except ValueError:
        raise CheckError(f"{path}: {device} has a size {word!r} that is not a number") from None
    if not value > 0:
        raise CheckError(f"{path}: {device} has a size {word!r} that is not positive")
    return value


def _on_ground(node):
    node = node.lower()
    return node == GROUND or node.startswith(GROUND + "__")


# VSS nodes on the drains and sources of the core's current sources and drivers
def terminals(path):
    inside, seen, resistors = False, False, 0
    sources, drivers, lone = {}, {}, []
    for line in _lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CELL
            seen |= inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("r"):
            resistors += 1
            continue
        if not keyword.startswith(("x", "m")):
            continue

        # drain gate source bulk model, then sizes
        nodes = [word for word in words[1:] if "=" not in word]
        sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(nodes) != 5 or "w" not in sizes or "l" not in sizes:
            raise CheckError(f"{path}: device {words[0]} is garbled: {line[:80]!r}")
        drain, gate, source, _, _ = nodes
        width, length = _size(sizes["w"], path, words[0]), _size(sizes["l"], path, words[0])
        on_ground = [node.lower() for node in (drain, source) if _on_ground(node)]
        gate = gate.lower()
        if math.isclose(length, 0.5) and math.isclose(width, 10) and (gate == "nbias" or gate.startswith("nbias__")):
            if not on_ground:
                lone.append(words[0])
            for node in on_ground:
                sources.setdefault(node, words[0])
        elif math.isclose(length, 0.15) and width <= 0.84 + 1e-9:
            for node in on_ground:
                drivers.setdefault(node, words[0])

    if not seen:
        raise CheckError(f"{path}: no subcircuit {CELL}")
    if not resistors:
        raise CheckError(f"{path}: {CELL} has no wire resistance (extracted with capacitance only?)")
    if not sources:
        raise CheckError(f"{path}: no current source (l=0.5, w=10, gate on NBIAS) has a terminal on VSS")
    if lone:
        raise CheckError(f"{path}: current source {lone[0]} has neither drain nor source on VSS")
    if not drivers:
        raise CheckError(f"{path}: no driver (l=0.15, w<=0.84) has a terminal on VSS")
    return sources, drivers


def _level(plot, node, start, stop):
    # the VSS port is node 0 of the bench
    if node == GROUND:
        return 0.0
    return signal.mean_between(plot.time, plot[f"v({PREFIX}{node})"], start, stop)


def drop(folder):
    sources, drivers = terminals(os.path.join(folder, NETLIST))
    plot = raw.read_one(os.path.join(folder, "drop.raw"))
    t = plot.time
    if t.size < 2 or not t[-1] > 0:
        raise WindowError("drop: the run has no length")

    # mean over the second half of the run
    stop = t[-1]
    start = stop / 2
    levels = {node: _level(plot, node, start, stop) * 1e3 for node in sources}
    driver_levels = {node: _level(plot, node, start, stop) * 1e3 for node in drivers}
    worst = max(levels, key=levels.get)
    idd = -signal.mean_between(t, plot["i(vdd)"], start, stop)
    if not idd * 1e3 >= MIN_IDD_MA:
        raise CheckError(f"drop: the supply draws {idd * 1e3:.3f} mA, under {MIN_IDD_MA:g} mA: the tail did not start")
    return {
        "drop_max_mv": levels[worst],
        "drop_min_mv": min(levels.values()),
        "drop_driver_max_mv": max(driver_levels.values()),
        "drop_driver_min_mv": min(driver_levels.values()),
        "source_terminals": len(levels),
        "idd_ma": idd * 1e3,
    }, f"worst source {sources[worst]} at {worst}"


def figures(path):
    if not os.path.isfile(path):
        raise CheckError(f"no log at {path}")
    values = {}
    for line in open(path, encoding="ascii", errors="replace"):
        found = re.fullmatch(r"(\w+) = (\S+)\s*", line)
        if found:
            try:
                values[found[1]] = float(found[2])
            except ValueError:
                raise CheckError(f"{path}: {found[1]} is {found[2]!r}, not a number") from None
    return values


def _figure(values, name, path):
    if name not in values:
        raise CheckError(f"{path}: no {name}")
    if not math.isfinite(values[name]):
        raise CheckError(f"{path}: {name} is not finite")
    return values[name]


# two signoff sim --out folders, the RC one with benches core and drop
def compare(rc_out, c_out):
    rc_core = os.path.join(rc_out, "spec", "core", CORNER, "post.log")
    rc_drop = os.path.join(rc_out, "spec", "drop", CORNER, "post.log")
    c_core = os.path.join(c_out, "spec", "core", CORNER, "post.log")
    amp_rc = _figure(figures(rc_core), "amp_mv", rc_core)
    amp_c = _figure(figures(c_core), "amp_mv", c_core)
    if not amp_c > 0:
        raise CheckError(f"{c_core}: amp_mv is {amp_c}, not positive")
    drops = figures(rc_drop)
    values = {"amp_rc_mv": amp_rc, "amp_c_mv": amp_c, "amp_diff_pct": 100.0 * (amp_rc - amp_c) / amp_c}
    for name in ("drop_max_mv", "drop_min_mv", "drop_driver_max_mv", "drop_driver_min_mv"):
        values[name] = _figure(drops, name, rc_drop)
    failures = []
    if abs(values["amp_diff_pct"]) > MAX_AMP_PCT:
        failures.append(f"the amplitude moves {values['amp_diff_pct']:+.2f} % with wire resistance, "
                        f"over {MAX_AMP_PCT:g} %")
    if values["drop_max_mv"] > MAX_DROP_MV:
        failures.append(f"a current source sits {values['drop_max_mv']:.2f} mV above VSS, over {MAX_DROP_MV:g} mV")
    return values, failures


def _print(values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise CheckError(f"{name} is not finite")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["drop"] and len(argv) <= 2:
            folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
            if not folder:
                print("rccheck: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
                return 2
            values, note = drop(folder)
            _print(values)
            print(note)
            return 0
        if argv[:1] == ["compare"] and len(argv) == 3:
            values, failures = compare(argv[1], argv[2])
            _print(values)
            for failure in failures:
                print(f"rccheck: FAILED: {failure}", file=sys.stderr)
            return 1 if failures else 0
    except (CheckError, raw.RawError, WindowError) as error:
        print(f"rccheck {argv[0]}: FAILED: {error}", file=sys.stderr)
        return 1
    print("usage: python -m calquad.rccheck drop [FOLDER] | compare RC_OUT C_OUT", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
