# ---------------------------------------------------------------------------
# conftest.py: one BLAS thread for every test
# ---------------------------------------------------------------------------

import os

# Set before any test module loads numpy, which reads it once
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
