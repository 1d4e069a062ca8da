# ------------------------------------------------------------------------------
# startup_post.py    Figures of the start-up bench
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from karto import startup  # noqa: E402

folder = os.environ.get("SIGNOFF_DIR")
if not folder:
    sys.exit("SIGNOFF_DIR is unset, so there is no run to read")
sys.exit(startup.main([folder]))
