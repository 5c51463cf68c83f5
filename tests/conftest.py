"""pytest setup"""

import sys
from pathlib import Path

# import meldflash from this work tree
ROOT = str(Path(__file__).resolve().parent.parent)
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
