# ------------------------------------------------------------------------------
# conftest.py : import paths of the package and the case generator
# ------------------------------------------------------------------------------

import os
import sys

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

for path in (ROOT, CASES):
    if path not in sys.path:
        sys.path.insert(0, path)
