# ------------------------------------------------------------------------------
# trim_curve.py    Tester's trim run, then mode 11 GBW per code
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from karto import trim_curve  # noqa: E402

sys.exit(trim_curve.main())
