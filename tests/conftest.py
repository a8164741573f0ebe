# ----------------------------------------------------------------------------
# conftest.py   Repository root on the import path
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = str(Path(__file__).resolve().parent.parent)
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
