# ------------------------------------------------------------------------------
# supply.py    Trim, then the supply figures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from karto import supply  # noqa: E402

sys.exit(supply.main())
