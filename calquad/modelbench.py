"""The model bench: python -m calquad.modelbench, from the project's root under signoff"""
import os
import re
import subprocess
import sys

from . import model

BENCH = os.path.join("bench", "model")
RUNS = ("rail_i", "rail_q", "check", "noise", "noise_held")
NOISE_RUNS = ("noise", "noise_held")
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.]+)", re.M)
ERROR = re.compile(r"^(Error|ERROR|.*fatal|.*doAnalyses: .*)", re.M)


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: the model bench runs under signoff")
    return {name: os.path.abspath(os.environ[name]) for name in names}


# .noise fails under KLU, so its header keeps the sparse solver
def header_without_klu(header, folder):
    text = open(header).read()
    text, count = re.subn(r"^(\.option.*?)\s+klu\b", r"\1", text, flags=re.M)
    path = os.path.join(folder, "header.spice")
    open(path, "w").write(text + "\n.option sparse\n")
    return path


# ngspice reads no environment in .include, so the deck is written out whole
def expand(path, root, substitutes):
    lines = []
    for line in open(path):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = words[1]
            if target in substitutes:
                lines.append(f".include {substitutes[target]}\n")
                continue
            lines.extend(expand(os.path.normpath(os.path.join(os.path.dirname(path), target)), root, substitutes))
            continue
        lines.append(line.replace("$ROOT", root))
    return lines


# simulated time of a run, from its deck's tran line
def simulated_ns(deck):
    found = re.search(r"^\s*tran\s+\S+\s+(\S+)n\b", deck, re.M)
    return float(found[1]) if found else 0.0


def simulate(name, paths, root):
    folder = os.path.join(paths["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    header = paths["SIGNOFF_HEADER"] if name not in NOISE_RUNS else header_without_klu(paths["SIGNOFF_HEADER"], folder)
    substitutes = {"$SIGNOFF_HEADER": header, "$SIGNOFF_NETLIST": paths["SIGNOFF_NETLIST"]}
    deck = "".join(expand(os.path.join(root, BENCH, f"{name}.sp"), root, substitutes))
    return simulated_ns(deck), run_deck(name, folder, deck)


# one ngspice run of a written-out deck in its folder; its elapsed seconds
def run_deck(name, folder, deck):
    open(os.path.join(folder, "run.sp"), "w").write(deck)
    open(os.path.join(folder, ".spiceinit"), "w").write("\n".join(SPICEINIT) + "\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(folder, "run.log"), errors="replace").read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode} (see {folder}/run.log)")
    if error := ERROR.search(text):
        raise BenchError(f"{name}: ngspice reported '{error[0].strip()}'")
    elapsed = ELAPSED.findall(text)
    if not elapsed:
        raise BenchError(f"{name}: the run printed no elapsed time, so it did not finish")
    return float(elapsed[-1])


def main():
    try:
        paths = environment()
        root = os.getcwd()
        times = {name: simulate(name, paths, root) for name in RUNS}
    except (BenchError, OSError) as error:
        print(f"model bench: FAILED: {error}", file=sys.stderr)
        return 1
    for name, (nanoseconds, seconds) in times.items():
        print(f"{name}_sim_ns = {nanoseconds:g}")
        print(f"{name}_minutes = {seconds / 60:.3f}")
    sys.stdout.flush()
    return model.main([paths["SIGNOFF_DIR"]])


if __name__ == "__main__":
    sys.exit(main())
