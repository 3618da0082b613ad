import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The root goes ahead of benches/, because benches/model.py would otherwise hide the model package.
for folder in (ROOT / "benches", ROOT):
    if str(folder) in sys.path:
        sys.path.remove(str(folder))
    sys.path.insert(0, str(folder))
