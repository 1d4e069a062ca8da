# ------------------------------------------------------------------------------
# loops.py    Trim, then loop gain of the sink reference
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from karto import loops  # noqa: E402

sys.exit(loops.main())
