import sys
from pathlib import Path

# a bare pytest puts only tests/ on the path, so add the work tree for revsd
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
