# ------------------------------------------------------------------------------
# core.py    Drawn core and bias, open-loop AC
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from karto import core  # noqa: E402

sys.exit(core.main())
