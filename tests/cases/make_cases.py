import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import rawfile  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))

# readable
t = np.linspace(0, 1e-9, 11)
good = {"time": t, "v(a)": np.sin(2 * np.pi * 1e9 * t), "v(b)": 0.5 + 0 * t}
rawfile.write(os.path.join(HERE, "tone_ascii.raw"), good, binary=False)
rawfile.write(os.path.join(HERE, "tone_binary.raw"), good, binary=True)

# refused
blob = open(os.path.join(HERE, "tone_binary.raw"), "rb").read()
open(os.path.join(HERE, "truncated.raw"), "wb").write(blob[:-12])
text = open(os.path.join(HERE, "tone_ascii.raw")).read()
open(os.path.join(HERE, "garbled_header.raw"), "w").write(text.replace("No. Points: 11", "No. Pointz: 11"))
open(os.path.join(HERE, "garbled_value.raw"), "w").write(text.replace("5.000000000000000e-01", "5.0000000O0000000e-01", 1))
open(os.path.join(HERE, "wrong_count.raw"), "w").write(text.replace("No. Points: 11", "No. Points: 12"))
open(os.path.join(HERE, "misnumbered.raw"), "w").write(text.replace("\n 3\t", "\n 4\t", 1))
open(os.path.join(HERE, "empty.raw"), "w").write("")
