#!/usr/bin/env python3
"""Write a model header for hand runs of block benches at one corner.

Usage: corner_header.py PROCESS RES_CAP TEMP VDD [--mm] > header.spice
  PROCESS  tt ss ff sf fs
  RES_CAP  nom high low (resistor and capacitor corner move together)
Loads the kit's combined sky130 models section by section, with the passive
corner swapped in, then sets .temp and the parameter vdd. Signed-off runs take
their headers from the sign-off command instead; this is for design work.
"""
import os
import sys


def header(process, rescap, temp, vdd, mismatch=False):
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    rc = {"nom": "typical", "high": "high", "low": "low"}[rescap]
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
              f".include {root}/rescap/res_{rc}__cap_{rc}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) < 5 or sys.argv[1] not in ("tt", "ss", "ff", "sf", "fs") or sys.argv[2] not in ("nom", "high", "low"):
        sys.exit(__doc__)
    sys.stdout.write(header(sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4]), "--mm" in sys.argv))
