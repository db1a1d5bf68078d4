"""The trim record: python -m calquad.trimrecord OUT_RST RUN_NAME FOLDER [FOLDER ...]

Each FOLDER is the --out folder of a signoff run or sim of the trim benches;
every run under its spec/trim/ and spec/trim_held/ must have printed its
figures."""
import os
import re
import sys

PRINTED = re.compile(r"^(\w+) = (\S+)\s*$")
COLUMNS = [("ft_untrimmed_dbc", "Untrimmed (dBc)", "{:.1f}"), ("ft_trimmed_dbc", "Trimmed (dBc)", "{:.1f}"),
           ("ft_held_cold_dbc", "-20 C, 1.98 V (dBc)", "{:.1f}"), ("ft_held_hot_dbc", "85 C, 1.62 V (dBc)", "{:.1f}"),
           ("trim_i", "TRI", "{:.0f}"), ("trim_q", "TRQ", "{:.0f}"), ("trim_gain", "Trim gain", "{:.3f}")]
BENCHES = ("trim", "trim_held")
REQUIRED = ("ft_untrimmed_dbc", "ft_trimmed_dbc", "trim_i", "trim_q", "trim_gain")


class RecordError(Exception):
    pass


def figures(path):
    if not os.path.exists(path):
        raise RecordError(f"no command log at {path}")
    values = {}
    for line in open(path, errors="replace"):
        if found := PRINTED.match(line.strip()):
            try:
                values[found[1]] = float(found[2])
            except ValueError:
                raise RecordError(f"{path}: unparsed figure '{line.strip()}'") from None
    if missing := [name for name in REQUIRED if name not in values]:
        raise RecordError(f"{path}: no {missing[0]}, so the search did not finish")
    return values


def runs(folder):
    spec = os.path.join(folder, "spec")
    benches = sorted(name for name in os.listdir(spec) if name in BENCHES) if os.path.isdir(spec) else []
    found = []
    for bench in benches:
        for run in sorted(os.listdir(os.path.join(spec, bench))):
            if os.path.isdir(os.path.join(spec, bench, run)):
                found.append((bench, run, figures(os.path.join(spec, bench, run, "command.log"))))
    if not found:
        raise RecordError(f"{folder} holds no trim run")
    return found


def sample_order(run):
    name, _, number = run[1].partition("_sample_")
    return (name, int(number) if number else -1, run[0])


def table(rows, run_name):
    lines = [f"Made by {run_name} (extracted core) and written by calquad/trimrecord.py; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Run"]
    lines += [f"     - {title}" for _, title, _ in COLUMNS]
    for bench, run, values in sorted(rows, key=sample_order):
        lines.append(f"   * - {run.replace('_sample_', ' sample ')}")
        lines += [f"     - {form.format(values[name])}" if name in values else "     - " for name, _, form in COLUMNS]
    samples = [values for _, run, values in rows if "_sample_" in run]
    if samples:
        codes_i = [v["trim_i"] for v in samples]
        codes_q = [v["trim_q"] for v in samples]
        held = [max(v[k] for k in ("ft_held_cold_dbc", "ft_held_hot_dbc") if k in v) for v in samples
                if "ft_held_cold_dbc" in v]
        lines += ["", f"Over the {len(samples)} samples the kept codes run from {min(codes_i):.0f} to {max(codes_i):.0f} "
                  f"(TRI) and from {min(codes_q):.0f} to {max(codes_q):.0f} (TRQ); the worst trimmed feedthrough is "
                  f"{max(v['ft_trimmed_dbc'] for v in samples):.1f} dBc"
                  + (f" and the worst held one {max(held):.1f} dBc." if held else ".")]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    out, run_name, folders = argv[0], argv[1], argv[2:]
    try:
        rows = [row for folder in folders for row in runs(folder)]
    except (RecordError, OSError) as error:
        print(f"trimrecord: FAILED: {error}", file=sys.stderr)
        return 1
    open(out, "w").write(table(rows, run_name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
