#!/usr/bin/env python3
"""Print the clock and data sources of the match testbench: match_codes.py STEP_NS FIRST_NS"""
import sys

CODES = [(k, 7) for k in range(8)] + [(7, k) for k in range(8)] + [(0, 0)]


def pwl(levels, step, first):
    points = [f"0 {{vdd*{levels[0]}}}"]
    for m in range(1, len(levels)):
        if levels[m] != levels[m - 1]:
            edge = first + step * m - step / 2
            points.append(f"{edge - 0.5:g}n {{vdd*{levels[m - 1]}}} {edge + 0.5:g}n {{vdd*{levels[m]}}}")
    return "pwl(" + " ".join(points) + ")"


def main(step, first):
    print(f"VCLK clk_s 0 pulse(0 {{vdd}} {step - 0.5:g}n 1n 1n {step / 2 - 1:g}n {step:g}n)")
    print("RCLK clk_s sclk 50")
    for rail, column in (("I", 0), ("Q", 1)):
        for bit in (2, 1, 0):
            levels = [(code[column] >> bit) & 1 for code in CODES]
            print(f"VD{rail}{bit} d{rail.lower()}{bit}_s 0 {pwl(levels, step, first)}")
            print(f"RD{rail}{bit} d{rail.lower()}{bit}_s d{rail.lower()}{bit} 50")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(float(sys.argv[1]), float(sys.argv[2]))
