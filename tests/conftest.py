"""Tests import the project from this checkout, installed or not, and read its data from this
checkout (the tool reads data/char of the project root it is run in: weave_ladder.project)."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
os.environ["WEAVE_LADDER_ROOT"] = str(ROOT)
