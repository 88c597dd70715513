# Test set-up
import os
import sys
from pathlib import Path

# Keep the maths libraries on one thread, before numpy is imported
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
