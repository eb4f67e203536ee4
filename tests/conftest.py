import sys
from pathlib import Path

# Let plain `pytest` find the package as well as `python3 -m pytest` does.
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
