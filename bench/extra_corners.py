#!/usr/bin/env python3
"""Run a whole-circuit bench at the crossed corners that sign-off leaves out.

Usage: .venv/bin/python bench/extra_corners.py [BENCH] [--corners NAME,...] [--record FILE]
"""
import argparse
import datetime
import os
import re
import resource
import signal
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor

from corner_header import header

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "calquad.toml")
RUNS = os.path.join(ROOT, "build", "extra_corners")
RECORD = os.path.join(ROOT, "doc", "extra_corners.rst")

# process, resistor and capacitor corner, temperature (C) and VDD (V)
CORNERS = {
    "ff_rchigh_cold": ("ff", "high", -20, 1.62),
    "ff_rchigh_hot": ("ff", "high", 85, 1.62),
    "sf_hot": ("sf", "nom", 85, 1.62),
    "fs_hot": ("fs", "nom", 85, 1.62),
    "fs_rchigh_hot": ("fs", "high", 85, 1.62),
    "sf_cold": ("sf", "nom", -20, 1.62),
    "fs_cold": ("fs", "nom", -20, 1.62),
    "ss_rclow_cold": ("ss", "low", -20, 1.62),
}

# a run gets twice its bench's sign-off minutes as CPU time, and the kernel
# stops it (SIGXCPU) once that is used up
CPU_FACTOR = 2
PARALLEL = 4
FIGURE = re.compile(r"^([A-Za-z_0-9]+) = (\S+)$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


def inline(path, seen):
    """The file with every include of a project file pasted in, $ROOT resolved.
    A file already pasted in is dropped, as the cells come before the deck."""
    seen.add(path)
    lines = []
    folder = os.path.dirname(path)
    for line in open(path):
        match = INCLUDE.match(line)
        if match:
            target = os.path.normpath(os.path.join(folder, match.group(1).strip("'\"")))
            if target.startswith(ROOT + os.sep):
                if target not in seen:
                    lines += inline(target, seen)
                continue
        lines.append(line.replace("$ROOT", ROOT).rstrip("\n"))
    return lines


def cell_files(config):
    """Schematic files of the library's cells, as signoff/calquad.toml lists them."""
    library = config["library"]
    entries = {cell["name"]: cell for cell in config.get("cell", [])}
    files = []
    for cell in library["cells"]:
        schematic = entries.get(cell, {}).get("schematic", library["schematic"])
        for pattern in [schematic] if isinstance(schematic, str) else schematic:
            path = os.path.join(ROOT, pattern.format(cell=cell))
            if path not in files:
                files.append(path)
    return files


def build_deck(bench, name, cells, spice):
    process, rescap, temp, vdd = CORNERS[name]
    folder = os.path.join(RUNS, name)
    os.makedirs(folder, exist_ok=True)
    for stale in os.listdir(folder):
        os.remove(os.path.join(folder, stale))

    lines = [f"* {bench['name']} at {name}: {process}, R/C {rescap}, {temp} C, {vdd} V"]
    lines += header(process, rescap, temp, vdd).splitlines()
    if spice.get("options"):
        lines.append(f".option {spice['options']}")
    seen = set()
    for path in cells:
        lines += inline(path, seen)
    lines += inline(os.path.join(ROOT, bench["deck"]), seen)
    with open(os.path.join(folder, "run.sp"), "w") as deck:
        deck.write("\n".join(lines) + "\n")

    # ngspice reads .spiceinit from the folder it starts in
    init = spice.get("init", [])
    if not any("num_threads=1" in line for line in init):
        init = init + ["set num_threads=1"]
    with open(os.path.join(folder, ".spiceinit"), "w") as spiceinit:
        spiceinit.write("\n".join(init) + "\n")
    return folder


def limit_cpu(seconds):
    return lambda: resource.setrlimit(resource.RLIMIT_CPU, (seconds, seconds + 10))


def run_corner(bench, name, cells, spice):
    folder = build_deck(bench, name, cells, spice)
    cpu_limit = int(bench.get("minutes", 30) * 60 * CPU_FACTOR)
    result = {"name": name, "figures": {}, "status": "ok", "reason": ""}

    # wait4 gives this child's own CPU time while the other run goes on
    with open(os.path.join(folder, "run.log"), "w") as log:
        sim = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               preexec_fn=limit_cpu(cpu_limit))
        _, status, usage = os.wait4(sim.pid, 0)
        sim.returncode = os.waitstatus_to_exitcode(status)
    result["cpu_min"] = (usage.ru_utime + usage.ru_stime) / 60
    if sim.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        result.update(status="time-out", reason=f"ngspice used its {cpu_limit // 60} CPU-minutes and was stopped")
        return result
    if sim.returncode != 0:
        result.update(status="crash", reason=f"ngspice exit code {sim.returncode} (run.log)")
        return result
    if not any(entry.endswith(".raw") for entry in os.listdir(folder)):
        result.update(status="crash", reason="ngspice ended without writing a raw file (run.log)")
        return result

    env = dict(os.environ, SIGNOFF_DIR=folder)
    post = subprocess.run(bench["post"], shell=True, cwd=ROOT, env=env, capture_output=True, text=True)
    with open(os.path.join(folder, "post.log"), "w") as log:
        log.write(post.stdout + post.stderr)
    for line in post.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            result["figures"][match.group(1)] = match.group(2)
    if post.returncode != 0:
        reason = post.stderr.strip().splitlines()[-1] if post.stderr.strip() else f"exit code {post.returncode}"
        result.update(status="post failed", reason=reason)
    return result


def describe_run():
    def git(*args):
        run = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return run.stdout.strip() if run.returncode == 0 else ""

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--", "cells", "bench", "rtl", "calquad")
    return commit + (" with local changes to the cells, benches or post scripts" if changed else "")


def list_table(rows, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for row in rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return out


def write_record(path, bench, results, cells, started, cpu_limit):
    names = [r["name"] for r in results]
    figures = []
    for r in results:
        figures += [f for f in r["figures"] if f not in figures]

    paragraphs = [
        f"This record holds the whole-circuit {bench['name']} bench ({bench['deck']}) run at crossed corners "
        "that the sign-off run does not cover. It is generated by bench/extra_corners.py (make "
        "extra_corners) and is not edited by hand.",
        f"The run started on {started:%Y-%m-%d %H:%M} from commit {describe_run()}, on the schematic, with "
        f"{', '.join(os.path.relpath(c, ROOT) for c in cells)} as transistors and nothing drawn or extracted.",
        f"Each corner was one ngspice process with one thread, at most {PARALLEL} at once, with the model header of "
        "bench/corner_header.py and the options of signoff/calquad.toml. The figures are those printed by "
        f"``{bench['post']}``. A run is stopped after {cpu_limit // 60} CPU-minutes (twice the bench's "
        "sign-off allowance) and recorded as a time-out.",
    ]
    lines = ["Extra corners", "=============", ""]
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, 78, break_on_hyphens=False) + [""]
    lines += ["Corners", "-------", ""]
    rows = [["Corner", "MOS", "R and C", "Temperature (C)", "VDD (V)"]]
    rows += [[name, *map(str, CORNERS[name])] for name in names]
    lines += list_table(rows, "30 15 15 20 20") + [""]

    lines += ["Figures", "-------", ""]
    rows = [["Figure"] + names]
    for figure in figures:
        rows.append([figure] + [r["figures"].get(figure, "--") for r in results])
    rows.append(["status"] + [r["status"] for r in results])
    rows.append(["CPU-minutes"] + [f"{r['cpu_min']:.1f}" for r in results])
    width = 70 // max(len(names), 1)
    lines += list_table(rows, " ".join(["30"] + [str(width)] * len(names))) + [""]

    failed = [r for r in results if r["status"] != "ok"]
    lines += ["Failures", "--------", ""]
    if failed:
        lines += [f"- {r['name']}: {r['status']}. {r['reason']}" for r in failed]
    else:
        lines.append("None. Every corner ran to its end and its post script passed.")
    with open(path, "w") as record:
        record.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", nargs="?", default="tx")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--record", default=RECORD)
    args = parser.parse_args()

    with open(CONFIG, "rb") as config_file:
        config = tomllib.load(config_file)
    benches = {b["name"]: b for b in config.get("bench", [])}
    if args.bench not in benches:
        sys.exit(f"extra_corners: no bench {args.bench} in {CONFIG}")
    bench = benches[args.bench]
    names = args.corners.split(",")
    unknown = [n for n in names if n not in CORNERS]
    if unknown:
        sys.exit(f"extra_corners: no corner {', '.join(unknown)}")

    cells, spice = cell_files(config), config.get("spice", {})
    cpu_limit = int(bench.get("minutes", 30) * 60 * CPU_FACTOR)
    started = datetime.datetime.now()
    with ThreadPoolExecutor(PARALLEL) as pool:
        jobs = [pool.submit(run_corner, bench, n, cells, spice) for n in names]
        results = []
        for job in jobs:
            result = job.result()
            results.append(result)
            print(f"{result['name']}: {result['status']} {result['reason']}".rstrip(), flush=True)

    write_record(args.record, bench, results, cells, started, cpu_limit)
    print(f"extra_corners: {os.path.relpath(args.record, ROOT)} written")
    return 0 if all(r["status"] == "ok" for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
