# comp_p: the PMOS-input comparator, drawn by layout/comp.py
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from comp import comp  # noqa: E402

# name, w, l, ng, bottom bar (even strips), top bar (odd strips), gate, gate side. The NMOS row sits
# under the PMOS row, each between a channel below and one above.
D_P = ("dummy", 4.0, 2.0, 1, "VDD", "VDD", "VDD", "t")
# IB mirror: tail and second-stage units dealt in turn about MB
P_MIRROR = [D_P,
            ("MT1", 4.0, 2.0, 1, "VDD", "tail", "IB", "b"),
            ("P2A", 4.0, 2.0, 1, "o2", "VDD", "IB", "b"),
            ("MT2", 4.0, 2.0, 1, "VDD", "tail", "IB", "b"),
            ("MB", 4.4, 2.0, 1, "IB", "VDD", "IB", "b"),
            ("P2B", 4.0, 2.0, 1, "o2", "VDD", "IB", "b"),
            ("MT3", 4.0, 2.0, 1, "VDD", "tail", "IB", "b"),
            ("P2C", 4.0, 2.0, 1, "o2", "VDD", "IB", "b"),
            D_P]
# input pair, common centroid ABBA: M1 and M2 (32/0.5 ng=4) as two units of 16/0.5 ng=2 each, the
# drains on the outer strips towards the load below, the tail between them
D_IN = ("dummy", 16.0, 0.5, 2, "VDD", "VDD", "VDD", "t")
P_PAIR = [D_IN,
          ("M1", 16.0, 0.5, 2, "a", "tail", "INP", "t"),
          ("M2", 16.0, 0.5, 2, "o1", "tail", "INN", "t"),
          ("M2", 16.0, 0.5, 2, "o1", "tail", "INN", "t"),
          ("M1", 16.0, 0.5, 2, "a", "tail", "INP", "t"),
          D_IN]
P_SINGLES = [("PI1", 6.0, 0.4, 1, "OUT", "VDD", "o2", "b")]
# load mirror side by side between dummies
D_N = ("dummy", 1.4, 0.7, 1, "VSS", "VSS", "VSS", "b")
N_LOAD = [D_N,
          ("NA", 1.4, 0.7, 1, "VSS", "a", "a", "t"),
          ("NB", 1.4, 0.7, 1, "VSS", "o1", "a", "t"),
          D_N]
# the second stage west of the load, under its sources; the clamp and inverter east
N_WEST = [("N2A", 1.4, 0.7, 1, "VSS", "o2", "o1", "t"),
          ("N2B", 1.4, 0.7, 1, "VSS", "o2", "o1", "t")]
N_SINGLES = [("NR", 0.3, 10.0, 1, "o1", "a", "VDD", "t"),
             ("NI1", 0.3, 0.45, 1, "VSS", "OUT", "o2", "t")]
# quiet tracks (rails, bias) between the moving ones, as in comp_n (doc/notes/layout-comp_p.md)
ORDERS = {"CN_bot": ["VSS", "o1"],
          "CN_top": ["a", "VSS", "o1", "VDD", "o2", "OUT"],
          "CP_bot": ["a", "VDD", "o1", "IB", "o2", "OUT"],
          "CP_top": ["VDD", "tail", "INP", "INN"]}
ROOM = (6, 6)                                # CP_bot's first track 6 + 6 tracks over CN_top's
PORTS = {"VDD": "CP_top", "VSS": "CN_bot", "INP": "CP_top", "INN": "CP_top", "OUT": "CN_top", "IB": "CP_bot"}

comp("comp_p", "p", (P_MIRROR, P_PAIR, P_SINGLES), (N_WEST, N_LOAD, N_SINGLES), ORDERS, ROOM, PORTS)
