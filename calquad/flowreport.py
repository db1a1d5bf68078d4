"""Figures of the decoder's place-and-route run: python -m calquad.flowreport --timing SLOW FAST --drc DRC --antenna ANT --route-log LOG"""
import argparse
import math
import re
import sys

# a slack this large is OpenSTA's stand-in for an unconstrained path
INFINITE_NS = 1e6

SECTIONS = ("check_setup", "setup", "hold", "end")
GROUP_KIND = {"setup": "max_delay/setup", "hold": "min_delay/hold"}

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


class FlowReportError(Exception):
    pass


class Timing:
    def __init__(self, corner, setup, hold):
        self.corner = corner
        self.setup = setup
        self.hold = hold

    def worst_setup(self):
        return min(self.setup.values())

    def worst_hold(self):
        return min(self.hold.values())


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
    return header, sections


def worst_by_group(lines, section, name):
    kind = GROUP_KIND[section]
    worst, group, head = {}, None, 0
    for line in lines:
        if not line.strip():
            continue
        found = GROUP.match(line)
        if found:
            if found.group(1) != kind:
                raise FlowReportError(f"{name}: {found.group(1)} table in the {section} section")
            group, head = found.group(2), 0
            if group in worst:
                raise FlowReportError(f"{name}: group {group} twice in the {section} section")
            worst[group] = None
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
        for column in (3, 4):
            slack_value(found.group(column), line)
        slack = slack_value(found.group(5), line)
        if (slack < 0 and found.group(6) == "MET") or (slack > 0 and found.group(6) == "VIOLATED"):
            raise FlowReportError(f"{name}: slack and verdict disagree: {line}")
        worst[group] = slack if worst[group] is None else min(worst[group], slack)
    if not worst:
        raise FlowReportError(f"{name}: no {section} paths")
    for group, slack in worst.items():
        if slack is None:
            raise FlowReportError(f"{name}: group {group} has no {section} endpoint")
    return worst


def parse_timing(text, name="timing report"):
    header, sections = split_sections(text, name)
    problems = [line.strip() for line in sections["check_setup"] if line.strip()]
    if problems:
        raise FlowReportError(f"{name}: check_setup reports: " + "; ".join(problems[:4]))
    return Timing(header["corner"],
                  worst_by_group(sections["setup"], "setup", name),
                  worst_by_group(sections["hold"], "hold", name))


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


def figures(timings, drc, antenna, groups=()):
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
    result = {"violations": drc + antenna,
              "setup_slack_ns": min(timing.worst_setup() for timing in timings),
              "hold_slack_ns": min(timing.worst_hold() for timing in timings)}
    for timing in timings:
        result[f"setup_slack_{timing.corner}_ns"] = timing.worst_setup()
        result[f"hold_slack_{timing.corner}_ns"] = timing.worst_hold()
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
    args = parser.parse_args(argv)
    try:
        timings = [parse_timing(read(path), path) for path in args.timing]
        log = read(args.route_log)
        drc = parse_drc(read(args.drc), log)
        antenna = parse_antenna(read(args.antenna), log)
        result = figures(timings, drc, antenna, args.groups)
    except FlowReportError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value}" if key == "violations" else f"{key} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
