# follower_n: the NMOS-input follower, drawn by layout/follower.py
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from follower import follower  # noqa: E402

follower("follower_n", "n")
