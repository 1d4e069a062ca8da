# ------------------------------------------------------------------------------
# swing.py    Trim, then the swing figures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from karto import swing  # noqa: E402

sys.exit(swing.main())
