"""Figures of the decoder's place-and-route run: python -m calquad.flowreport --timing SLOW FAST --drc DRC
--antenna ANT --route-log LOG --leakage-liberty LIB --netlist FINAL_V"""
import argparse
import math
import re
import sys

# a slack this large is OpenSTA's stand-in for an unconstrained path
INFINITE_NS = 1e6

SECTIONS = ("check_setup", "setup", "hold", "data_setup", "data_hold", "reset_setup", "reset_hold", "limits", "end")
MAX, MIN = "max_delay/setup", "min_delay/hold"
GROUP_KIND = {"setup": MAX, "hold": MIN, "data_setup": MAX, "data_hold": MIN, "reset_setup": MAX, "reset_hold": MIN}
HEADER_NUMBERS = ("period_ns", "input_change_ns")

# pin times: the check each is read from, printed as the worst over the corners
PIN_TIMES = {"di_setup_ns": "data_setup", "di_hold_ns": "data_hold",
             "rst_recovery_ns": "reset_setup", "rst_removal_ns": "reset_hold"}

GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
TABLE_HEAD = (re.compile(r"^\s*Required\s+Actual$"),
              re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
              re.compile(r"^-+$"))
ENDPOINT = re.compile(r"^(\S+) \((\S+)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$")

DRC_TYPE = re.compile(r"^violation type: \S.*$")
DRC_DETAIL = re.compile(r"^\s+(srcs: .*|bbox = \(.*\) - \(.*\) on Layer \S+)$")
DRC_LOG = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")

ANTENNA_NET = re.compile(r"^Net: (\S+)$")
ANTENNA_DETAIL = re.compile(r"^\s+(Pin: .*|Layer: \S+|(Partial|Cumulative) area ratio:\s+[0-9.]+"
                            r"|Required ratio:\s+[0-9.]+ \([A-Za-z ]+\)( \(VIOLATED\))?)\s*$")
ANTENNA_LOG = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")

LIMIT_KINDS = {"max slew": "Slew", "max capacitance": "Cap", "max fanout": "Fanout"}
LIMIT_HEAD = re.compile(r"^Pin\s+Limit\s+(\S+)\s+Slack$")
# OpenSTA leaves the slack blank for a fanout one over its limit
LIMIT_ROW = re.compile(r"^(\S+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+\s+)?\(VIOLATED\)$")

POWER_UNITS = {"W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12, "fW": 1e-15}
LIBERTY_UNIT = re.compile(r'^\s*leakage_power_unit\s*:\s*"?1(\w+)"?\s*;', re.M)
LIBERTY_SUPPLY = re.compile(r'^\s*voltage_map\s*\(\s*"?VPWR"?\s*,\s*([^\s)]+)\s*\)', re.M)
LIBERTY_CELL = re.compile(r'^cell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{$')
LIBERTY_STATE = re.compile(r"^leakage_power\s*\(\s*\)\s*\{$")
LIBERTY_VALUE = re.compile(r"^(value|cell_leakage_power)\s*:\s*([^\s;]+)\s*;$")

VERILOG_KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1", "tri"}
VERILOG_INSTANCE = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.M)


class FlowReportError(Exception):
    pass


class Endpoint:
    def __init__(self, name, cell, required, actual, slack):
        self.name, self.cell = name, cell
        self.required, self.actual, self.slack = required, actual, slack

    def is_port(self):
        return self.cell in ("output", "input")


class Timing:
    def __init__(self, corner, period, change, tables, limit_violators=0):
        self.corner = corner
        self.period = period
        self.change = change
        self.tables = tables
        self.limit_violators = limit_violators
        self.setup = worst_of_groups(tables["setup"])
        self.hold = worst_of_groups(tables["hold"])

    def worst_setup(self):
        return min(self.setup.values())

    def worst_hold(self):
        return min(self.hold.values())

    def pin_time(self, section):
        # inputs change at input_change_ns after the rising edge that they are held from,
        # and that much less than a period before the one that captures them
        slack = min(worst_of_groups(self.tables[section]).values())
        if GROUP_KIND[section] == MAX:
            return self.period - self.change - slack
        return self.change - slack

    def output_times(self):
        # clock to TI and TQ: the latest arrival of the setup checks, the earliest of the hold checks
        late = [e.actual for group in self.tables["setup"].values() for e in group if e.is_port()]
        early = [e.actual for group in self.tables["hold"].values() for e in group if e.is_port()]
        if not late or not early:
            raise FlowReportError(f"corner {self.corner}: no output port among the endpoints")
        return min(early), max(late)


def worst_of_groups(table):
    return {group: min(endpoint.slack for endpoint in endpoints) for group, endpoints in table.items()}


def slack_value(text, line):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"unreadable slack {text!r}: {line}") from None
    if not math.isfinite(value) or abs(value) >= INFINITE_NS:
        raise FlowReportError(f"infinite slack: {line}")
    return value


def split_sections(text, name):
    header, sections, current = {}, {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current not in SECTIONS:
                raise FlowReportError(f"{name}: unknown section {current!r}")
            if current in sections:
                raise FlowReportError(f"{name}: section {current!r} twice")
            expected = SECTIONS[len(sections)]
            if current != expected:
                raise FlowReportError(f"{name}: no section {expected!r} before {current!r}")
            sections[current] = []
        elif current is None:
            if not line.strip():
                continue
            key, _, value = line.partition(" ")
            if not value.strip():
                raise FlowReportError(f"{name}: unreadable header line: {line}")
            header[key] = value.strip()
        else:
            sections[current].append(line)
    for section in SECTIONS:
        if section not in sections:
            raise FlowReportError(f"{name}: no section {section!r}")
    if any(line.strip() for line in sections["end"]):
        raise FlowReportError(f"{name}: text after the end mark")
    if "corner" not in header:
        raise FlowReportError(f"{name}: no corner line")
    for key in HEADER_NUMBERS:
        if key not in header:
            raise FlowReportError(f"{name}: no {key} line")
        try:
            header[key] = float(header[key])
        except ValueError:
            raise FlowReportError(f"{name}: unreadable {key} {header[key]!r}") from None
    return header, sections


def endpoints_by_group(lines, section, name):
    kind = GROUP_KIND[section]
    table, group, head = {}, None, 0
    for line in lines:
        if not line.strip():
            continue
        found = GROUP.match(line)
        if found:
            if found.group(1) != kind:
                raise FlowReportError(f"{name}: {found.group(1)} table in the {section} section")
            group, head = found.group(2), 0
            if group in table:
                raise FlowReportError(f"{name}: group {group} twice in the {section} section")
            table[group] = []
            continue
        if line.strip() == "No paths found.":
            raise FlowReportError(f"{name}: no {section} paths")
        if group is None:
            raise FlowReportError(f"{name}: unreadable line in the {section} section: {line}")
        if head < len(TABLE_HEAD):
            if not TABLE_HEAD[head].match(line):
                raise FlowReportError(f"{name}: unreadable table head in the {section} section: {line}")
            head += 1
            continue
        found = ENDPOINT.match(line)
        if not found:
            raise FlowReportError(f"{name}: unreadable line in the {section} section: {line}")
        required, actual = (slack_value(found.group(column), line) for column in (3, 4))
        slack = slack_value(found.group(5), line)
        if (slack < 0 and found.group(6) == "MET") or (slack > 0 and found.group(6) == "VIOLATED"):
            raise FlowReportError(f"{name}: slack and verdict disagree: {line}")
        table[group].append(Endpoint(found.group(1), found.group(2), required, actual, slack))
    if not table:
        raise FlowReportError(f"{name}: no {section} paths")
    for group, endpoints in table.items():
        if not endpoints:
            raise FlowReportError(f"{name}: group {group} has no {section} endpoint")
    return table


def pin_endpoints(lines, section, name):
    table = endpoints_by_group(lines, section, name)
    for endpoints in table.values():
        for endpoint in endpoints:
            if endpoint.is_port():
                raise FlowReportError(f"{name}: the {section} section ends at port {endpoint.name}, "
                                      "not at a register, so it gives no pin time")
    return table


def count_limit_violators(lines, name):
    count, kind, head, rows = 0, None, 0, 0
    for line in lines + [None]:
        if line is not None and not line.strip():
            continue
        if line is None or line.strip() in LIMIT_KINDS:
            if kind is not None and (head < 2 or rows == 0):
                raise FlowReportError(f"{name}: a {kind} table with no violator in the limits section")
            if line is None:
                break
            kind, head, rows = line.strip(), 0, 0
            continue
        if kind is None:
            raise FlowReportError(f"{name}: unreadable line in the limits section: {line}")
        if head == 0:
            found = LIMIT_HEAD.match(line)
            if not found or found.group(1) != LIMIT_KINDS[kind]:
                raise FlowReportError(f"{name}: unreadable {kind} head in the limits section: {line}")
            head = 1
            continue
        if head == 1:
            if not re.match(r"^-+$", line):
                raise FlowReportError(f"{name}: unreadable {kind} head in the limits section: {line}")
            head = 2
            continue
        found = LIMIT_ROW.match(line)
        if not found:
            raise FlowReportError(f"{name}: unreadable line in the limits section: {line}")
        limit, value = (slack_value(found.group(column), line) for column in (2, 3))
        if value < limit:
            raise FlowReportError(f"{name}: {kind} under its limit in the limits section: {line}")
        rows += 1
        count += 1
    return count


def parse_timing(text, name="timing report"):
    header, sections = split_sections(text, name)
    problems = [line.strip() for line in sections["check_setup"] if line.strip()]
    if problems:
        raise FlowReportError(f"{name}: check_setup reports: " + "; ".join(problems[:4]))
    tables = {section: endpoints_by_group(sections[section], section, name) for section in ("setup", "hold")}
    for section in PIN_TIMES.values():
        tables[section] = pin_endpoints(sections[section], section, name)
    return Timing(header["corner"], header["period_ns"], header["input_change_ns"], tables,
                  count_limit_violators(sections["limits"], name))


def last_count(pattern, log, what):
    counts = pattern.findall(log)
    if not counts:
        raise FlowReportError(f"route log: no {what} count")
    return int(counts[-1])


def parse_drc(text, log):
    count, open_entry = 0, False
    for line in text.splitlines():
        if not line.strip():
            continue
        if DRC_TYPE.match(line):
            count += 1
            open_entry = True
        elif open_entry and DRC_DETAIL.match(line):
            continue
        else:
            raise FlowReportError(f"route DRC report: unreadable line: {line}")
    logged = last_count(DRC_LOG, log, "routing violation")
    if logged != count:
        raise FlowReportError(f"route DRC report lists {count} violations, the route log {logged}")
    return count


def parse_antenna(text, log):
    violated, net = set(), None
    for line in text.splitlines():
        if not line.strip():
            continue
        found = ANTENNA_NET.match(line)
        if found:
            net = found.group(1)
        elif net is not None and ANTENNA_DETAIL.match(line):
            if line.rstrip().endswith("(VIOLATED)"):
                violated.add(net)
        else:
            raise FlowReportError(f"antenna report: unreadable line: {line}")
    logged = last_count(ANTENNA_LOG, log, "antenna net")
    if logged != len(violated):
        raise FlowReportError(f"antenna report lists {len(violated)} nets, the route log {logged}")
    return len(violated)


def liberty_leakage(text, name="Liberty"):
    # each cell at its leakiest input state, since the decoder's state in sleep is not known
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    unit = LIBERTY_UNIT.search(text)
    if not unit or unit.group(1) not in POWER_UNITS:
        raise FlowReportError(f"{name}: no readable leakage_power_unit")
    supply = LIBERTY_SUPPLY.search(text)
    try:
        volts = float(supply.group(1)) if supply else 0.0
    except ValueError:
        volts = 0.0
    if not volts > 0:
        raise FlowReportError(f"{name}: no readable VPWR voltage_map")
    cells, cell, depth, state = {}, None, 0, False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if cell is None:
            found = LIBERTY_CELL.match(line)
            if found:
                cell, cell_depth = found.group(1), depth
                cells[cell] = {"value": [], "cell_leakage_power": []}
        elif depth == cell_depth + 1 and LIBERTY_STATE.match(line):
            state = True
        else:
            found = LIBERTY_VALUE.match(line)
            wanted = {"value": state and depth == cell_depth + 2,
                      "cell_leakage_power": depth == cell_depth + 1}
            if found and wanted[found.group(1)]:
                try:
                    cells[cell][found.group(1)].append(float(found.group(2)))
                except ValueError:
                    raise FlowReportError(f"{name}, line {number}: unreadable leakage {found.group(2)!r}") from None
        depth += line.count("{") - line.count("}")
        if depth < 0:
            raise FlowReportError(f"{name}, line {number}: unbalanced braces")
        if cell is not None and depth <= cell_depth + 1:
            state = False
        if cell is not None and depth <= cell_depth:
            cell = None
    if depth != 0:
        raise FlowReportError(f"{name}: unbalanced braces")
    scale = POWER_UNITS[unit.group(1)]
    leakage = {}
    for cell, found in cells.items():
        values = found["value"] or found["cell_leakage_power"]
        if values:
            leakage[cell] = max(values) * scale
    if not leakage:
        raise FlowReportError(f"{name}: no cell with a leakage")
    return leakage, volts


def netlist_cells(text, name="netlist"):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    modules = re.findall(r"^\s*module\s", text, re.M)
    ends = re.findall(r"^\s*endmodule\b", text, re.M)
    if len(modules) != 1 or len(ends) != 1:
        raise FlowReportError(f"{name}: {len(modules)} modules and {len(ends)} ends, one flat module expected")
    cells = [found.group(1) for found in VERILOG_INSTANCE.finditer(text) if found.group(1) not in VERILOG_KEYWORDS]
    if not cells:
        raise FlowReportError(f"{name}: no cell instance")
    return cells


def leakage_ua(cells, leakage, volts):
    missing = sorted(set(cells) - set(leakage))
    if missing:
        raise FlowReportError(f"no leakage in the Liberty for {', '.join(missing)}")
    return sum(leakage[cell] for cell in cells) / volts * 1e6


def figures(timings, drc, antenna, groups=(), leak_ua=None):
    if not timings:
        raise FlowReportError("no timing report")
    corners = [timing.corner for timing in timings]
    if len(set(corners)) != len(corners):
        raise FlowReportError(f"a corner twice: {' '.join(corners)}")
    for timing in timings:
        for group in groups:
            for section, table in (("setup", timing.setup), ("hold", timing.hold)):
                if group not in table:
                    raise FlowReportError(f"corner {timing.corner}: no {section} paths in group {group}")
    limit_violators = sum(timing.limit_violators for timing in timings)
    result = {"violations": drc + antenna + limit_violators,
              "setup_slack_ns": min(timing.worst_setup() for timing in timings),
              "hold_slack_ns": min(timing.worst_hold() for timing in timings)}
    for timing in timings:
        result[f"setup_slack_{timing.corner}_ns"] = timing.worst_setup()
        result[f"hold_slack_{timing.corner}_ns"] = timing.worst_hold()
    result["limit_violators"] = limit_violators
    for figure, section in PIN_TIMES.items():
        result[figure] = max(timing.pin_time(section) for timing in timings)
    result["clk_to_out_min_ns"] = min(timing.output_times()[0] for timing in timings)
    result["clk_to_out_max_ns"] = max(timing.output_times()[1] for timing in timings)
    if leak_ua is not None:
        result["decoder_leak_ua"] = leak_ua
    return result


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", nargs="+", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--antenna", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--groups", nargs="*", default=[])
    parser.add_argument("--leakage-liberty", required=True)
    parser.add_argument("--netlist", required=True)
    args = parser.parse_args(argv)
    try:
        timings = [parse_timing(read(path), path) for path in args.timing]
        log = read(args.route_log)
        drc = parse_drc(read(args.drc), log)
        antenna = parse_antenna(read(args.antenna), log)
        leakage, volts = liberty_leakage(read(args.leakage_liberty), args.leakage_liberty)
        leak = leakage_ua(netlist_cells(read(args.netlist), args.netlist), leakage, volts)
        result = figures(timings, drc, antenna, args.groups, leak)
    except FlowReportError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        if key in ("violations", "limit_violators"):
            print(f"{key} = {value}")
        elif key == "decoder_leak_ua":
            print(f"{key} = {value:.4f}")
        else:
            print(f"{key} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
