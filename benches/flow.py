# ------------------------------------------------------------------------------
# flow.py    Routed register slack and DRC count
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from karto import flow  # noqa: E402

sys.exit(flow.main())
