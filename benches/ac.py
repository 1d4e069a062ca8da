# ------------------------------------------------------------------------------
# ac.py    Trim, then open-loop AC in each mode
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from karto import ac  # noqa: E402

sys.exit(ac.main())
