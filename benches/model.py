# ------------------------------------------------------------------------------
# model.py    Model parameters from block runs, then model against transistors
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from karto import model  # noqa: E402

sys.exit(model.main())
