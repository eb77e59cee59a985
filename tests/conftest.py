"""Test setup."""

import sys
from pathlib import Path

# Put the repository first on the path, so plain `pytest` finds durix as `python3 -m pytest` does
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
