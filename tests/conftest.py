#------------------------------------------------------------------------------
# conftest.py  -  the repository root on sys.path
#------------------------------------------------------------------------------
"""Puts the repository root on sys.path, so the tests import kavs however pytest is started."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
