# ------------------------------------------------------------------------------
# itest.py    Test current with the trim code held
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from karto import itest  # noqa: E402

sys.exit(itest.main())
