"""The datasheet's table of every specification row and its timing table:
python -m calquad.datasheet SIGNOFF_FOLDER RUN_NAME OUT_RST [TIMING_RST]

TIMING_RST defaults to datasheet_timing.rst beside OUT_RST."""
import csv
import math
import os
import re
import sys
import tomllib

CONFIGS = ("signoff/calquad.toml", "signoff/core.toml")
HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"
EXTRACTED = "* core, extracted by Magic"
COUNTS = {"symbols", "cycles", "bits", "violations"}

# benches that run no transistor core of their own, and the source they stand for
COMMAND_SOURCES = {"logic": "RTL", "flow": "routed decoder"}
CONDITIONS = {"logic": "no corner (Icarus)", "flow": "slow and fast Liberty corners"}


# printed figures of the timing table: bench, figure, parameter, unit scale to ns
TIMING_ROWS = [
    ("model", "step_delay_ps", "SCLK rising to the RF code step, delay", 1e-3),
    ("model", "step_tau_ps", "Code step time constant", 1e-3),
    ("flow", "clk_to_out", "SCLK rising to the decoder's outputs (TI, TQ)", 1.0),
    ("flow", "di_setup_ns", "DI and DQ setup before SCLK rising", 1.0),
    ("flow", "di_hold_ns", "DI and DQ hold after SCLK rising", 1.0),
    ("flow", "rst_recovery_ns", "RST_N release before SCLK rising (recovery)", 1.0),
    ("flow", "rst_removal_ns", "RST_N release after SCLK rising (removal)", 1.0),
]
FLOW_WHERE = "tt"
SLEEP_ROW = "sleep"
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$")


class DatasheetError(Exception):
    pass


class Row:
    def __init__(self, config, spec, corners, own):
        self.config, self.own = config, own
        self.name = spec["name"]
        self.bench, _, self.figure = spec["figure"].partition(".")
        self.low, self.high = spec.get("min"), spec.get("max")
        self.unit = spec.get("unit", "")
        self.about = spec.get("about", "")
        self.stretch = bool(spec.get("stretch", False))
        self.samples = int(spec.get("samples", 0))
        self.corners = list(spec.get("corners", corners))
        self.values = {}
        self.source = ""

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        raise DatasheetError(f"row {self.name} has no limit")

    def label(self):
        if self.own:
            return f"{self.name} (own row)"
        return f"{self.name} (stretch)" if self.stretch else self.name

    def condition(self):
        if self.bench in CONDITIONS:
            return CONDITIONS[self.bench]
        if self.samples:
            return f"{self.corners[0]}, {self.samples} mismatch samples"
        return ", ".join(self.corners)

    def typical(self):
        if self.bench in CONDITIONS or self.samples:
            return ""
        return self.values.get(TYPICAL)


def number(value, unit=""):
    if value is None or value == "":
        return ""
    if unit in COUNTS:
        if value != int(value):
            raise DatasheetError(f"a count of {unit} reads {value}")
        return str(int(value))
    text = f"{value:#.4g}"
    if "e" not in text:
        text = text.rstrip(".")
    return text


def load_configs(root, paths=CONFIGS):
    # locked rows first, then each configuration's own rows
    configs = []
    for path in paths:
        try:
            data = read_toml(os.path.join(root, path))
            locked = read_toml(os.path.join(root, data["include"])) if "include" in data else {}
            corners = [c["name"] for c in locked.get("corner", []) + data.get("corner", [])]
            rows = [Row(data["name"], spec, corners, own=False) for spec in locked.get("spec", [])]
            rows += [Row(data["name"], spec, corners, own=True) for spec in data.get("spec", [])]
        except KeyError as error:
            raise DatasheetError(f"{path}: no {error} where one is needed") from None
        if not corners:
            raise DatasheetError(f"{path} names no corner")
        configs.append((data["name"], rows))
    return configs


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def read_values(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"no values file at {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(HEADER)}")
    values = {}
    for number_, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}, line {number_}: {len(fields)} fields, {len(HEADER)} expected")
        row, where, value, unit, _ = fields
        try:
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}, line {number_}: {value!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number_}: {row} at {where} is not finite")
        if (row, where) in values:
            raise DatasheetError(f"{path}, line {number_}: {row} at {where} appears twice")
        values[(row, where)] = (value, unit)
    return values


def core_source(folder):
    path = os.path.join(folder, "cells.spice")
    try:
        lines = [line.rstrip() for line in open(path, errors="strict")]
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if EXTRACTED in lines:
        return "extracted core"
    if "* core" in lines and any(line.lower().startswith(".subckt core ") for line in lines):
        return "schematic"
    raise DatasheetError(f"{path} holds no core, extracted or schematic")


def row_source(run_folder, bench):
    if bench in COMMAND_SOURCES:
        path = os.path.join(run_folder, "cells.spice")
        if not os.access(path, os.R_OK):
            raise DatasheetError(f"cannot read {path}")
        return COMMAND_SOURCES[bench]
    core = core_source(run_folder)
    # the model bench's figures come from its fitted tables, not from a transistor run
    return f"model ({core})" if bench == "model" else core


def expected_places(row):
    if not row.samples:
        return set(row.corners)
    return {f"{row.corners[0]} sample {k}" for k in range(1, row.samples + 1)}


def collect(root, signoff):
    configs = load_configs(root)
    rows = []
    for config, config_rows in configs:
        values = read_values(os.path.join(signoff, config, "spec", "values.csv"))
        names = {row.name for row in config_rows}
        if stray := sorted({name for name, _ in values} - names):
            raise DatasheetError(f"{config}: values.csv has row {stray[0]}, which no configuration defines")
        for row in config_rows:
            found = {where: entry for (name, where), entry in values.items() if name == row.name}
            if not found:
                raise DatasheetError(f"{config}: row {row.name} has no value in values.csv")
            places = expected_places(row)
            if set(found) != places:
                missing, extra = sorted(places - set(found)), sorted(set(found) - places)
                raise DatasheetError(f"{config}: row {row.name} has values at {sorted(found)}; "
                                     f"missing {missing}, not expected {extra}")
            for where, (value, unit) in found.items():
                if unit != row.unit:
                    raise DatasheetError(f"{config}: row {row.name} at {where} is in {unit!r}, not {row.unit!r}")
                row.values[where] = value
            sources = {row_source(os.path.join(signoff, config, "spec", row.bench, where.replace(" ", "_")),
                                  row.bench) for where in sorted(found)}
            if len(sources) != 1:
                raise DatasheetError(f"{config}: row {row.name} mixes sources {sorted(sources)}")
            row.source = sources.pop()
            rows.append(row)
    return rows


def printed_figures(folder):
    path = os.path.join(folder, "command.log")
    try:
        lines = open(path, errors="strict").read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    found = {}
    for line in lines:
        match = PRINTED.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise DatasheetError(f"{path}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: {name} reads {text!r}, not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} is not finite")
        found[name] = value
    return found


def printed(figures, name, folder):
    if name not in figures:
        raise DatasheetError(f"{os.path.join(folder, 'command.log')} has no {name}")
    return figures[name]


def model_corners(root, path=CONFIGS[0]):
    data = read_toml(os.path.join(root, path))
    locked = read_toml(os.path.join(root, data["include"])) if "include" in data else {}
    corners = [c["name"] for c in locked.get("corner", []) + data.get("corner", [])]
    if TYPICAL not in corners:
        raise DatasheetError(f"{path} has no {TYPICAL} corner")
    return corners


def timing_rows(root, signoff):
    # min, typical and max in ns, and the source, of each row of the timing table
    spec = os.path.join(signoff, "calquad", "spec")
    flow_folder = os.path.join(spec, "flow", FLOW_WHERE)
    flow = printed_figures(flow_folder)
    flow_source = f"{row_source(flow_folder, 'flow')}, worst of the slow and fast corners"
    model, sources = {}, set()
    for corner in model_corners(root):
        folder = os.path.join(spec, "model", corner)
        model[corner] = (printed_figures(folder), folder)
        sources.add(core_source(folder))
    if len(sources) != 1:
        raise DatasheetError(f"the model bench mixes sources {sorted(sources)}")
    model_source = f"model bench, {sources.pop()}"
    rows = []
    for bench, name, label, scale in TIMING_ROWS:
        if bench == "model":
            values = {corner: printed(figures, name, folder) * scale for corner, (figures, folder) in model.items()}
            rows.append((label, min(values.values()), values[TYPICAL], max(values.values()), model_source))
        elif name == "clk_to_out":
            rows.append((label, printed(flow, "clk_to_out_min_ns", flow_folder), None,
                         printed(flow, "clk_to_out_max_ns", flow_folder), flow_source))
        else:
            rows.append((label, printed(flow, name, flow_folder) * scale, None, None, flow_source))
    return rows


def decoder_leakage(signoff):
    folder = os.path.join(signoff, "calquad", "spec", "flow", FLOW_WHERE)
    return printed(printed_figures(folder), "decoder_leak_ua", folder)


def render_timing(rows, run_name):
    out = [f".. Generated by make datasheet (python -m calquad.datasheet) from the command logs of {run_name}.",
           "   Do not edit by hand.",
           "",
           ".. list-table::",
           "   :header-rows: 1",
           "   :widths: 40 10 10 10 8 22",
           "",
           "   * - Parameter",
           "     - Min",
           "     - Typ",
           "     - Max",
           "     - Unit",
           "     - Source"]
    for label, low, typical, high, source in rows:
        out.append(f"   * - {cell(label)}")
        out.extend(f"     - {text}".rstrip() for text in (number(low), number(typical), number(high), "ns",
                                                        cell(source)))
    out += ["", f"Every figure is printed by its bench in {run_name}.", ""]
    return "\n".join(out)


def cell(text):
    text = str(text).replace("|", "\\|").replace("*", "\\*")
    # a cell of punctuation alone (a unit of %) would read as a transition line
    if text and not any(c.isalnum() for c in text):
        text = "\\" + text
    return text


def sleep_note(rows, leak_ua):
    sleep = [row for row in rows if row.name == SLEEP_ROW]
    if len(sleep) != 1:
        raise DatasheetError(f"no single {SLEEP_ROW} row for the decoder's leakage")
    highest = max(sleep[0].values.values())
    return ["",
            f"The decoder's standard cells are not in the {SLEEP_ROW} row. The flow estimates their leakage at",
            f"{number(leak_ua)} uA (routed decoder), so the sleep current with them is at most",
            f"{number(highest + leak_ua)} uA."]


def render(rows, run_name, leak_ua=None):
    out = [f".. Generated by make datasheet (python -m calquad.datasheet) from the values.csv files of {run_name}.",
           "   Do not edit by hand.",
           "",
           f"This table is generated by ``make datasheet`` from the values.csv files of {run_name}.",
           "Minimum and maximum are taken over the corners or mismatch samples of the condition,",
           f"and typical is the value at {TYPICAL}. Rows judged over mismatch samples, and the decoder's logic and",
           "flow rows, have no typical run. The source of each figure is read from the netlist of its run folder.",
           "",
           ".. list-table::",
           "   :header-rows: 1",
           "   :widths: 20 20 11 8 8 8 7 12 14",
           ""]
    header = ["Row", "Condition", "Limit", "Min", "Typ", "Max", "Unit", "Source", "Run"]
    table = [header]
    for row in rows:
        values = list(row.values.values())
        table.append([row.label(), row.condition(), row.limit(), number(min(values), row.unit),
                      number(row.typical(), row.unit), number(max(values), row.unit), row.unit, row.source,
                      f"{row.config}/spec/{row.bench}"])
    for line in table:
        out.append(f"   * - {cell(line[0])}")
        out.extend(f"     - {cell(text)}".rstrip() for text in line[1:])
    if leak_ua is not None:
        out += sleep_note(rows, leak_ua)
    out += ["", "The rows are defined as follows.", ""]
    for row in rows:
        out.append(f"``{row.name}``")
        out.append(f"   {cell(row.about[0].upper() + row.about[1:])}." if row.about else "   (no definition)")
        out.append("")
    return "\n".join(out)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (3, 4):
        print("usage: python -m calquad.datasheet SIGNOFF_FOLDER RUN_NAME OUT_RST [TIMING_RST]", file=sys.stderr)
        return 2
    signoff, run_name, out = argv[:3]
    timing_out = argv[3] if len(argv) == 4 else os.path.join(os.path.dirname(out), "datasheet_timing.rst")
    try:
        root = os.getcwd()
        texts = {out: render(collect(root, signoff), run_name, decoder_leakage(signoff)),
                 timing_out: render_timing(timing_rows(root, signoff), run_name)}
    except (DatasheetError, OSError) as error:
        print(f"datasheet: FAILED: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        with open(path + ".new", "w") as stream:
            stream.write(text)
    for path in texts:
        os.replace(path + ".new", path)
        print(f"datasheet: {path} written from {signoff}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
