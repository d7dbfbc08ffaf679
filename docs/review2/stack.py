"""Kit metal stack for the second design review's scripts"""
import sys
from pathlib import Path

# find the repository's odeline two levels up
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from odeline import tech  # noqa: E402,F401
from odeline.stack import EPS0_F_PER_M, MU0_H_PER_M, er_between, gap, read_stack  # noqa: E402,F401
