import os
import sys

# The tests' own helpers (rawfile) and the project's package.
sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.dirname(os.path.dirname(__file__)))
