"""Test setup"""

import sys
from pathlib import Path

# bench modules
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
# model modules
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
