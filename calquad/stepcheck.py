"""Check a coarser time step or a shorter timeline against the finer one.

python -m calquad.stepcheck match FAST_POST_LOG SLOW_POST_LOG
python -m calquad.stepcheck rerun BENCH RUN_FOLDER OUT_FOLDER
python -m calquad.stepcheck timeline BENCH SHORT_POST_LOG LONG_POST_LOG
"""
import math
import os
import re
import shutil
import subprocess
import sys

MAX_DB = 0.05
MAX_DEG = 0.3
MAX_WAKE_NS = 2.0
FINE_STEP = "10p"
FINE_OPTION = (".option reltol=3e-3", ".option reltol=1e-3")

# figures held by the rerun, and how far each may move
HELD = {"pout_dbm": MAX_DB, "wake_ns": MAX_WAKE_NS, "final_dbm": MAX_DB}
# the tx reference run is longer in the fine rerun, so its settled window starts later
LONGER = {"tx": {"tran 2p 80n 0 15p": "tran 2p 120n 0 10p"}}


def parse(path):
    values = {}
    for line in open(path):
        found = re.fullmatch(r"(\w+) = (\S+)\s*", line)
        if found:
            values[found[1]] = float(found[2])
    return values


def compare_match(fast, slow):
    keys = [f"step{m:02d}_{kind}" for m in range(17) for kind in ("dbv", "deg")]
    if missing := [key for key in keys if key not in fast or key not in slow]:
        raise KeyError(f"{missing[0]} missing")
    turns = [(fast[f"step{m:02d}_deg"] - slow[f"step{m:02d}_deg"] + 180) % 360 - 180 for m in range(17)]
    # the runs' LO phase at their windows differs, so a common turn is removed first
    common = math.degrees(math.atan2(sum(math.sin(math.radians(x)) for x in turns),
                                     sum(math.cos(math.radians(x)) for x in turns)))
    worst_db = max(abs(fast[f"step{m:02d}_dbv"] - slow[f"step{m:02d}_dbv"]) for m in range(17))
    worst_deg = max(abs((turn - common + 180) % 360 - 180) for turn in turns)
    return {"step_diff_db": worst_db, "step_diff_deg": worst_deg, "common_turn_deg": common}


def fine_deck(text, bench):
    for coarse, fine in LONGER.get(bench, {}).items():
        if coarse not in text:
            raise ValueError(f"{bench}: '{coarse}' not in the deck")
        text = text.replace(coarse, fine)
    if FINE_OPTION[0] not in text:
        raise ValueError(f"{bench}: '{FINE_OPTION[0]}' not in the deck")
    text = text.replace(*FINE_OPTION)
    lines, changed = [], 0
    for line in text.splitlines():
        found = re.fullmatch(r"(tran \S+ \S+ \S+ )(\S+)", line.strip())
        if found and found[2] != FINE_STEP:
            line = found[1] + FINE_STEP
            changed += 1
        lines.append(line)
    if not any(re.match(r"tran ", line.strip()) for line in lines):
        raise ValueError(f"{bench}: no tran line in the deck")
    return "\n".join(lines) + "\n", changed


def rerun(bench, run_folder, out_folder):
    shutil.rmtree(out_folder, ignore_errors=True)
    shutil.copytree(run_folder, out_folder, ignore=shutil.ignore_patterns("*.raw", "post.log*", "run.log*"))
    deck = os.path.join(out_folder, "run.sp")
    text, _ = fine_deck(open(deck).read(), bench)
    open(deck, "w").write(text)
    with open(os.path.join(out_folder, ".spiceinit"), "w") as spiceinit:
        spiceinit.write("set num_threads=1\n")
    with open(os.path.join(out_folder, "run.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=out_folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    post = subprocess.run([sys.executable, "-m", "calquad.post", bench, out_folder], capture_output=True, text=True,
                          check=True)
    open(os.path.join(out_folder, "post.log"), "w").write(post.stdout)
    return held_differences(bench, parse(os.path.join(run_folder, "post.log")),
                            parse(os.path.join(out_folder, "post.log")))


# each held figure of the second run less that of the first, with its limit
def held_differences(bench, first, second):
    if "wake_ns" not in first or "wake_ns" not in second:
        raise KeyError(f"{bench}: wake_ns missing")
    result = {}
    for name, limit in HELD.items():
        if name in first or name in second:
            if name not in first or name not in second:
                raise KeyError(f"{bench}: {name} printed by one run only")
            result[f"{name}_diff"] = (second[name] - first[name], limit)
    return result


def report(prefix, diffs):
    worst = 0
    for name, (value, limit) in diffs.items():
        print(f"{prefix}_{name} = {value:.4f}")
        worst = max(worst, int(not abs(value) <= limit))
    return worst


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 3 and argv[0] == "match":
        diffs = compare_match(parse(argv[1]), parse(argv[2]))
        for name, value in diffs.items():
            print(f"{name} = {value:.4f}")
        return 0 if diffs["step_diff_db"] <= MAX_DB and diffs["step_diff_deg"] <= MAX_DEG else 1
    if len(argv) == 4 and argv[0] == "rerun":
        return report(argv[1], rerun(*argv[1:]))
    if len(argv) == 4 and argv[0] == "timeline":
        return report(f"{argv[1]}_timeline", held_differences(argv[1], parse(argv[3]), parse(argv[2])))
    print(__doc__.strip(), file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
