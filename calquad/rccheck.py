"""The core with wire resistance: the rail drop, each rail's amplitude against the capacitance-only run,
and the RC delay from each LO port to the quad gates on Magic's own resistor network.

python -m calquad.rccheck drop [FOLDER]
python -m calquad.rccheck compare RC_OUT C_OUT
python -m calquad.rccheck gates MAGIC_NETLIST GATE_CAP_LOG
"""
import math
import os
import re
import sys

import numpy as np

from . import raw, signal
from .signal import WindowError

MAX_DROP_MV = 2.0
MAX_AMP_PCT = 1.0
RAILS = ("i", "q")
MAX_GATE_SKEW_PS = 0.5
LO_LINES = ("LOI_P", "LOI_N", "LOQ_P", "LOQ_N")
GATES_PER_LINE = 4
QUAD_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
QUAD_W, QUAD_L = 12.0, 0.15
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


# the lines of the core's subcircuit, split into words
def _cell_lines(path):
    inside, seen = False, False
    for line in _lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CELL
            seen |= inside
        elif keyword == ".ends":
            inside = False
        elif inside:
            yield line, words, keyword
    if not seen:
        raise CheckError(f"{path}: no subcircuit {CELL}")


# VSS nodes on the drains and sources of the core's current sources and drivers
def terminals(path):
    resistors = 0
    sources, drivers, lone = {}, {}, []
    for line, words, keyword in _cell_lines(path):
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
    rc_values, c_values = figures(rc_core), figures(c_core)

    # each rail against its own capacitance-only figure
    values = {}
    for rail in RAILS:
        name = f"amp_{rail}_mv"
        amp_rc, amp_c = _figure(rc_values, name, rc_core), _figure(c_values, name, c_core)
        if not amp_c > 0:
            raise CheckError(f"{c_core}: {name} is {amp_c}, not positive")
        values[f"amp_{rail}_rc_mv"] = amp_rc
        values[f"amp_{rail}_c_mv"] = amp_c
        values[f"amp_{rail}_diff_pct"] = 100.0 * (amp_rc - amp_c) / amp_c

    # printed, not judged
    values["ft_rc_dbc"] = _figure(rc_values, "ft_dbc", rc_core)
    values["ft_c_dbc"] = _figure(c_values, "ft_dbc", c_core)

    drops = figures(rc_drop)
    for name in ("drop_max_mv", "drop_min_mv", "drop_driver_max_mv", "drop_driver_min_mv"):
        values[name] = _figure(drops, name, rc_drop)

    failures = []
    for rail in RAILS:
        moved = values[f"amp_{rail}_diff_pct"]
        if abs(moved) > MAX_AMP_PCT:
            failures.append(f"the {rail.upper()} rail's amplitude moves {moved:+.2f} % with wire resistance, "
                            f"over {MAX_AMP_PCT:g} %")
    if values["drop_max_mv"] > MAX_DROP_MV:
        failures.append(f"a current source sits {values['drop_max_mv']:.2f} mV above VSS, over {MAX_DROP_MV:g} mV")
    return values, failures


def _value(word, path, element):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", word.lower())
    if not found:
        raise CheckError(f"{path}: {element} has a value {word!r} that is not a number")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[found[2]]
    return float(found[1]) * scale


def _line_of(node):
    base = node.upper().split(".", 1)[0]
    return base if base in LO_LINES else None


# resistors, capacitors and quad gates of the LO lines in Magic's netlist of the core
def lo_network(path):
    resistors = {line: [] for line in LO_LINES}
    capacitors = {line: [] for line in LO_LINES}
    switches = {line: [] for line in LO_LINES}
    for text, words, keyword in _cell_lines(path):
        if keyword[0] in "rc":
            if len(words) < 4:
                raise CheckError(f"{path}: {words[0]} is garbled: {text[:80]!r}")
            a, b = words[1], words[2]
            value = _value(words[3], path, words[0])
            lines = {_line_of(a), _line_of(b)} - {None}
            if not lines:
                continue
            if keyword[0] == "r":
                if len(lines) > 1 or None in (_line_of(a), _line_of(b)):
                    raise CheckError(f"{path}: {words[0]} joins {a} to {b}, another net")
                if not value > 0:
                    raise CheckError(f"{path}: {words[0]} on {a} is {words[3]} ohm, not positive")
                resistors[lines.pop()].append((a, b, value))
            else:
                if value < 0:
                    raise CheckError(f"{path}: {words[0]} on {a} is negative")
                # another net counts as ground; a capacitor inside a line moves no charge in its first moment
                for node, other in ((a, b), (b, a)):
                    line = _line_of(node)
                    if line and _line_of(other) != line:
                        capacitors[line].append((node, value))
            continue

        if keyword[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            if not any(_line_of(node) for node in nodes):
                continue
            sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) != 5:
                raise CheckError(f"{path}: device {words[0]} is garbled: {text[:80]!r}")
            gate = nodes[1]
            line = _line_of(gate)
            if not line or any(_line_of(node) for node in nodes[:1] + nodes[2:4]):
                raise CheckError(f"{path}: {words[0]} has a terminal other than its gate on an LO line")
            width = _size(sizes.get("w", "0"), path, words[0])
            length = _size(sizes.get("l", "0"), path, words[0])
            if nodes[4].lower() != QUAD_MODEL or not math.isclose(width, QUAD_W) or not math.isclose(length, QUAD_L):
                raise CheckError(f"{path}: {words[0]} has its gate on {line} but is no quad switch")
            switches[line].append((words[0], gate))

    ports = {}
    for line in LO_LINES:
        named = {node for a, b, _ in resistors[line] for node in (a, b) if node.upper() == line}
        if len(named) != 1:
            raise CheckError(f"{path}: {line} has no wire resistance at its port (extracted without extresist?)")
        ports[line] = named.pop()
        if len(switches[line]) != GATES_PER_LINE:
            raise CheckError(f"{path}: {line} drives {len(switches[line])} quad gates, not {GATES_PER_LINE}")
    return ports, resistors, capacitors, switches


# Elmore delay from the port, as the first moment of each node's step response: G t = C 1 with the
# port held, which on a tree is the usual sum of R times downstream C and also holds with loops
def elmore(port, resistors, capacitors):
    nodes = sorted({port} | {node for a, b, _ in resistors for node in (a, b)} | {node for node, _ in capacitors})
    neighbours = {node: set() for node in nodes}
    for a, b, _ in resistors:
        neighbours[a].add(b)
        neighbours[b].add(a)
    reached, stack = {port}, [port]
    while stack:
        for other in neighbours[stack.pop()] - reached:
            reached.add(other)
            stack.append(other)
    if reached != set(nodes):
        raise CheckError(f"{port}: {sorted(set(nodes) - reached)[0]} has no resistive path to the port")

    free = [node for node in nodes if node != port]
    index = {node: k for k, node in enumerate(free)}
    conductance = np.zeros((len(free), len(free)))
    charge = np.zeros(len(free))
    for a, b, ohms in resistors:
        for one, other in ((a, b), (b, a)):
            if one in index:
                conductance[index[one], index[one]] += 1 / ohms
                if other in index:
                    conductance[index[one], index[other]] -= 1 / ohms
    for node, farads in capacitors:
        if node in index:
            charge[index[node]] += farads
    delays = np.linalg.solve(conductance, charge)
    resistance = np.linalg.inv(conductance).diagonal()
    return ({node: delays[index[node]] if node in index else 0.0 for node in nodes},
            {node: resistance[index[node]] if node in index else 0.0 for node in nodes})


# each gate carries the kit's gate capacitance, the line keeps Magic's own node capacitances
def gate_delays(netlist, cgate_ff):
    if not (math.isfinite(cgate_ff) and cgate_ff > 0):
        raise CheckError(f"the gate capacitance is {cgate_ff} fF, not a positive number")
    ports, resistors, capacitors, switches = lo_network(netlist)
    rows = []
    for line in LO_LINES:
        loads = capacitors[line] + [(gate, cgate_ff * 1e-15) for _, gate in switches[line]]
        delays, resistance = elmore(ports[line], resistors[line], loads)
        wire_ff = sum(farads for node, farads in capacitors[line] if node != ports[line]) * 1e15
        for device, gate in switches[line]:
            rows.append({"line": line, "device": device, "gate": gate, "ohms": resistance[gate],
                         "delay_ps": delays[gate] * 1e12, "wire_ff": wire_ff})
    return rows


def check_gates(netlist, gate_log):
    cgate_ff = _figure(figures(gate_log), "cgate_ff", gate_log)
    rows = gate_delays(netlist, cgate_ff)
    earliest = min(rows, key=lambda row: row["delay_ps"])
    latest = max(rows, key=lambda row: row["delay_ps"])
    values = {
        "cgate_ff": cgate_ff,
        "gate_delay_min_ps": earliest["delay_ps"],
        "gate_delay_max_ps": latest["delay_ps"],
        "gate_skew_ps": latest["delay_ps"] - earliest["delay_ps"],
        "gates": len(rows),
    }
    failures = []
    if values["gate_skew_ps"] > MAX_GATE_SKEW_PS:
        failures.append(f"the LO reaches {latest['device']} on {latest['line']} {values['gate_skew_ps']:.2f} ps "
                        f"after {earliest['device']} on {earliest['line']}, over {MAX_GATE_SKEW_PS:g} ps")
    return values, rows, (earliest, latest), failures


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
        if argv[:1] == ["gates"] and len(argv) == 3:
            values, rows, (earliest, latest), failures = check_gates(argv[1], argv[2])
            for row in rows:
                print(f"{row['line']} {row['device']} gate {row['gate']}: {row['ohms']:.1f} ohm, "
                      f"{row['delay_ps']:.3f} ps ({row['wire_ff']:.2f} fF on the line)")
            _print(values)
            print(f"earliest {earliest['device']} on {earliest['line']}, latest {latest['device']} on {latest['line']}")
            for failure in failures:
                print(f"rccheck: FAILED: {failure}", file=sys.stderr)
            return 1 if failures else 0
        if argv[:1] == ["compare"] and len(argv) == 3:
            values, failures = compare(argv[1], argv[2])
            _print(values)
            for failure in failures:
                print(f"rccheck: FAILED: {failure}", file=sys.stderr)
            return 1 if failures else 0
    except (CheckError, raw.RawError, WindowError) as error:
        print(f"rccheck {argv[0]}: FAILED: {error}", file=sys.stderr)
        return 1
    print("usage: python -m calquad.rccheck drop [FOLDER] | compare RC_OUT C_OUT | gates NETLIST GATE_LOG",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
