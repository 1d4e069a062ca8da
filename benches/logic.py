# ------------------------------------------------------------------------------
# logic.py    Self-checking and reset runs of the test register
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from karto import logic  # noqa: E402

sys.exit(logic.main())
