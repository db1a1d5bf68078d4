"""Table the elapsed seconds of every run of a sign-off: python -m calquad.cputime FOLDER..."""
import json
import os
import re
import sys

LINE = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.]+)", re.M)
# a command bench that runs no ngspice of its own prints its cpu time as a figure
COMMAND = re.compile(r"^cpu_minutes = ([0-9.]+)\s*$", re.M)


def _below(root, name):
    return any(name in files for _, _, files in os.walk(root))


def runs(folder):
    found = []
    for root, _, files in os.walk(folder):
        if "run.log" in files:
            text = open(os.path.join(root, "run.log"), errors="replace").read()
            times = [float(value) for value in LINE.findall(text)]
            found.append((os.path.relpath(root, folder), times[-1] if times else None))
        elif "command.log" in files:
            text = open(os.path.join(root, "command.log"), errors="replace").read()
            minutes = [float(value) * 60 for value in COMMAND.findall(text)]
            if minutes or not _below(root, "run.log"):
                found.append((os.path.relpath(root, folder), minutes[-1] if minutes else None))
    return sorted(found)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    total, missing, longest = 0.0, [], (0.0, "")
    for folder in argv:
        for name, seconds in runs(folder):
            label = os.path.join(os.path.basename(folder.rstrip("/")), name)
            if seconds is None:
                missing.append(label)
                print(f"{label}: no elapsed time in its run.log")
                continue
            total += seconds
            longest = max(longest, (seconds, label))
            print(f"{label}: {seconds / 60:.2f} min")
    print(f"runs with a time: {total / 60:.1f} min in all; longest {longest[0] / 60:.2f} min ({longest[1]})")
    # wall seconds of each check, from the sign-off's own report
    for folder in argv:
        report = os.path.join(folder, "report.json")
        if not os.path.exists(report):
            print(f"{folder}: no report.json")
            continue
        checks = json.load(open(report)).get("checks", {})
        print(f"{os.path.basename(folder.rstrip('/'))} checks, wall seconds: "
              + ", ".join(f"{name} {check.get('seconds', 0):.0f}" for name, check in checks.items()))
    if missing:
        print(f"{len(missing)} runs printed no elapsed time, so the sum leaves them out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
