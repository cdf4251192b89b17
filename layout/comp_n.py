# comp_n: the NMOS-input comparator, drawn by layout/comp.py
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from comp import comp  # noqa: E402

# name, w, l, ng, bottom bar (even strips), top bar (odd strips), gate, gate side. The NMOS row sits
# under the PMOS row, each between a channel below and one above; one channel between the rows gave
# crossing stubs (an NMOS pin's stub up to a track above a PMOS pin's stub down).
D_N = ("dummy", 2.0, 2.0, 1, "VSS", "VSS", "VSS", "t")
# IB mirror: tail and second-stage units dealt in turn about MB
N_MIRROR = [D_N,
            ("MT1", 2.0, 2.0, 1, "VSS", "tail", "IB", "t"),
            ("N2A", 2.0, 2.0, 1, "VSS", "o2", "IB", "t"),
            ("MT2", 2.0, 2.0, 1, "VSS", "tail", "IB", "t"),
            ("MB", 2.2, 2.0, 1, "VSS", "IB", "IB", "t"),
            ("N2B", 2.0, 2.0, 1, "VSS", "o2", "IB", "t"),
            ("MT3", 2.0, 2.0, 1, "VSS", "tail", "IB", "t"),
            ("N2C", 2.0, 2.0, 1, "VSS", "o2", "IB", "t"),
            D_N]
# input pair, common centroid ABBA: M1 and M2 (16/0.5 ng=4) as two units of 8/0.5 ng=2 each
D_IN = ("dummy", 8.0, 0.5, 2, "VSS", "VSS", "VSS", "b")
N_PAIR = [D_IN,
          ("M1", 8.0, 0.5, 2, "tail", "a", "INN", "b"),
          ("M2", 8.0, 0.5, 2, "tail", "o1", "INP", "b"),
          ("M2", 8.0, 0.5, 2, "tail", "o1", "INP", "b"),
          ("M1", 8.0, 0.5, 2, "tail", "a", "INN", "b"),
          D_IN]
N_SINGLES = [("NI1", 4.0, 0.45, 1, "VSS", "x1", "o2", "t"),
             ("NI2", 1.0, 0.45, 1, "VSS", "OUT", "x1", "t"),
             ("MO2", 1.0, 0.45, 1, "VSS", "o2", "enb", "t"),
             ("MEN", 1.0, 0.45, 1, "VSS", "enb", "EN", "t")]
# load mirror side by side between dummies; drains below (to the channel), VDD above
D_P = ("dummy", 2.0, 0.5, 1, "VDD", "VDD", "VDD", "t")
P_LOAD = [D_P,
          ("PA", 2.0, 0.5, 1, "a", "VDD", "a", "b"),
          ("PB", 2.0, 0.5, 1, "o1", "VDD", "a", "b"),
          D_P]
# the second stage west of the load, towards its sinks; the inverters east, over theirs
P_WEST = [("P2A", 2.0, 0.5, 1, "o2", "VDD", "o1", "b"),
          ("P2B", 2.0, 0.5, 1, "o2", "VDD", "o1", "b"),
          ("PR", 0.3, 3.0, 1, "o1", "a", "VSS", "b")]
P_SINGLES = [("MO1", 1.0, 0.45, 1, "o1", "VDD", "EN", "b"),
             ("PI1", 0.3, 0.4, 1, "x1", "VDD", "o2", "b"),
             ("PI2", 2.0, 0.4, 1, "OUT", "VDD", "x1", "b"),
             ("MEP", 2.0, 0.45, 1, "enb", "VDD", "EN", "b")]
# quiet tracks (rails, bias, tail, enable) between the moving ones: o1 beside o2 on long tracks
# slowed the first cut by 5 ns (doc/notes/layout-comp_n.md)
ORDERS = {"CN_bot": ["VSS", "INP", "INN", "tail"],
          "CN_top": ["a", "VSS", "o1", "tail", "o2", "IB", "x1", "EN", "OUT", "enb"],
          "CP_bot": ["a", "VDD", "o1", "VSS", "o2", "EN", "x1", "enb", "OUT"],
          "CP_top": ["VDD", "a"]}
ROOM = (10, 8)                               # CP_bot's first track 10 + 8 tracks over CN_top's
PORTS = {"VDD": "CP_top", "VSS": "CN_bot", "INP": "CN_bot", "INN": "CN_bot", "OUT": "CN_top", "IB": "CN_top",
         "EN": "CN_top"}

comp("comp_n", "n", (N_MIRROR, N_PAIR, N_SINGLES), (P_WEST, P_LOAD, P_SINGLES), ORDERS, ROOM, PORTS)
