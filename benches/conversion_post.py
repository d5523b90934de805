#!/usr/bin/env python3
"""Conversion bench post-processing"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

from nilsa_measure.cli import main  # noqa: E402

sys.exit(main(["conversion"]))
