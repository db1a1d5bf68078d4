"""Compare the match bench's phasors at 10 ns and 50 ns code steps.

python -m calquad.stepcheck LOG reads the summary lines that `signoff sim`
printed for the benches match and match50 ('match tt: name=value, ...') and
prints the largest difference of the seventeen step phasors in dB and in
degrees. It fails when a step is missing from either run."""
import re
import sys


def parse(text, bench):
    line = next((row for row in text.split("\n") if row.startswith(f"{bench} tt")), None)
    if line is None:
        raise ValueError(f"no summary line for bench {bench}")
    values = dict(re.findall(r"(\w+)=(-?[\d.]+(?:e[-+]?\d+)?)", line))
    return {name: float(value) for name, value in values.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    text = open(argv[0]).read()
    fast, slow = parse(text, "match"), parse(text, "match50")
    worst_db = worst_deg = 0.0
    for m in range(17):
        for key in (f"step{m:02d}_dbv", f"step{m:02d}_deg"):
            if key not in fast or key not in slow:
                print(f"stepcheck: {key} missing", file=sys.stderr)
                return 1
        worst_db = max(worst_db, abs(fast[f"step{m:02d}_dbv"] - slow[f"step{m:02d}_dbv"]))
        turn = (fast[f"step{m:02d}_deg"] - slow[f"step{m:02d}_deg"] + 180) % 360 - 180
        worst_deg = max(worst_deg, abs(turn))
    print(f"step_diff_db = {worst_db:.4f}")
    print(f"step_diff_deg = {worst_deg:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
