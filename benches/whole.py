# ------------------------------------------------------------------------------
# whole.py    KARTO powered up, every mode, test mode
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from karto import whole  # noqa: E402

sys.exit(whole.main())
