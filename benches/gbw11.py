# ------------------------------------------------------------------------------
# gbw11.py    Trim, then GBW in mode 11 alone
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from karto import ac  # noqa: E402

sys.exit(ac.main_mode11())
