# ------------------------------------------------------------------------------
# settle.py    Trim, then the settle figures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from karto import settle  # noqa: E402

sys.exit(settle.main())
