"""Test setup"""

import os
import sys
from pathlib import Path

# keep numpy and the subprocess runs on one thread
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

ROOT = Path(__file__).resolve().parents[1]

# import the measurement package from the tree
sys.path.insert(0, str(ROOT / "measure"))
