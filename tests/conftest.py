"""Puts the project root on sys.path so the tests import gulltail from here."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
