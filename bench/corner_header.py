#!/usr/bin/env python3
"""Model header of one corner for hand runs of the block benches.

Usage: corner_header.py PROCESS RES_CAP TEMP VDD [--mm] > header.spice
PROCESS is tt, ss, ff, sf or fs; RES_CAP is nom, high or low.
"""
import os
import sys

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAP_FILES = {"nom": "typical", "high": "high", "low": "low"}


def header(process, rescap, temp, vdd, mismatch=False):
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    rc = RESCAP_FILES[rescap]

    # the combined library one section at a time, so the passive corner can differ from the mos one
    lines = [
        f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {root}/continuous/parameters_fet_{process}.spice",
        f".include {root}/continuous/parameters_res_{rescap}.spice",
        f".include {root}/continuous/parameters_cap_{rescap}.spice",
    ]
    lines += [f".include {root}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {root}/corners/{process}.spice",
              f".include {root}/corners/{process}/specialized_cells.spice",
              f".include {root}/rescap/res_{rc}__cap_{rc}.spice",
              f".include {root}/rescap/res_{rc}__cap_{rc}__lin.spice"]

    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) < 5 or sys.argv[1] not in PROCESSES or sys.argv[2] not in RESCAP_FILES:
        sys.exit(__doc__)
    sys.stdout.write(header(sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4]), "--mm" in sys.argv))
