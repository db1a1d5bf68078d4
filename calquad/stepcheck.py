"""Compare the match bench's phasors at 10 ns and 50 ns code steps.

python -m calquad.stepcheck FAST_LOG SLOW_LOG reads the 'name = value' lines
that the match post script printed for the two runs (their post.log files)
and prints the largest difference of the seventeen step phasors in dB and in
degrees, after the common phase (the runs' LO phase at their windows
differs) is removed. It fails when a step is missing from either run."""
import math
import re
import sys


def parse(path):
    values = {}
    for line in open(path):
        found = re.fullmatch(r"(\w+) = (\S+)\s*", line)
        if found:
            values[found[1]] = float(found[2])
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m calquad.stepcheck FAST_POST_LOG SLOW_POST_LOG", file=sys.stderr)
        return 2
    fast, slow = parse(argv[0]), parse(argv[1])
    keys = [f"step{m:02d}_{kind}" for m in range(17) for kind in ("dbv", "deg")]
    if missing := [key for key in keys if key not in fast or key not in slow]:
        print(f"stepcheck: {missing[0]} missing", file=sys.stderr)
        return 1
    turns = [(fast[f"step{m:02d}_deg"] - slow[f"step{m:02d}_deg"] + 180) % 360 - 180 for m in range(17)]
    common = math.degrees(math.atan2(sum(math.sin(math.radians(x)) for x in turns),
                                     sum(math.cos(math.radians(x)) for x in turns)))
    worst_db = max(abs(fast[f"step{m:02d}_dbv"] - slow[f"step{m:02d}_dbv"]) for m in range(17))
    worst_deg = max(abs((turn - common + 180) % 360 - 180) for turn in turns)
    print(f"step_diff_db = {worst_db:.4f}")
    print(f"step_diff_deg = {worst_deg:.3f}")
    print(f"common_turn_deg = {common:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
