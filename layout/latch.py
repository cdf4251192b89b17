# latch, drawn by layout/rows.py with the kit's PCells (library SG13_dev); writes build/gds/latch.gds
# klayout -zz -t -r layout/latch.py, KLAYOUT_PATH at the kit's klayout folder
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, pcell, place, via  # noqa: E402
from rows import X0, Rows  # noqa: E402

# devices: name, outer net, inner net, gate, w, l, ng if not 1 (layout/rows.py); None, an empty slot
N = [
    # ENQ flop: EN in, es, e1, the ENQ driver
    ("NTE", "EN", "em", "phim", 0.5, 0.45),
    ("NEM", "VSS", "emb", "em", 0.5, 0.45),
    ("NKE1", "VSS", "k2", "emb", 0.5, 0.45),
    ("NKE2", "em", "k2", "phimb", 0.5, 0.45),
    ("NTF", "emb", "es", "phis", 0.5, 0.45),
    ("NES", "VSS", "e1", "es", 2.0, 0.45),
    ("NKS1", "VSS", "k4", "e1", 0.5, 0.45),
    ("NKS2", "es", "k4", "phisb", 0.5, 0.45),
    ("NEB", "VSS", "enqb", "e1", 1.0, 0.45),
    ("NED", "VSS", "ENQ", "enqb", 2.0, 0.45),
    # clocks of the flops
    ("NME", "VSS", "m1", "ENQ", 0.5, 0.45),
    ("NMQ", "phim", "m1", "qn", 0.5, 0.45),
    ("NMS", "phim", "m1", "phis", 0.5, 0.45),
    ("NCM", "VSS", "phimb", "phim", 0.5, 0.45),
    ("NSE", "VSS", "m3", "ENQ", 0.5, 0.45),
    ("NSM", "phis", "m3", "phim", 0.5, 0.45),
    ("NSQ", "VSS", "phis", "q", 0.5, 0.45),
    ("NCS", "VSS", "phisb", "phis", 0.5, 0.45),
    # range flop
    ("NTM", "RANGE", "mm", "phim", 0.5, 0.45),
    ("NMI", "VSS", "mb", "mm", 0.5, 0.45),
    ("NMK", "VSS", "mm", "mb", 0.3, 2.0),
    ("NTS", "mb", "ss", "phis", 0.5, 0.45),
    ("NSI", "VSS", "q1", "ss", 0.5, 0.45),
    ("NSK", "VSS", "ss", "q1", 0.3, 2.0),
    ("NRB", "VSS", "q1b", "q1", 0.5, 0.45),
    ("NRD", "VSS", "RANGE_Q", "q1b", 1.0, 0.45),
    # RS latch
    ("NQR", "VSS", "q", "R", 1.0, 0.45),
    ("NQE", "VSS", "q", "enqb", 0.5, 0.45),
    ("NQF", "VSS", "q", "qb", 1.0, 0.45),
    ("NBF", "VSS", "qb", "q", 0.5, 0.45),
    ("NBS", "VSS", "qb", "S", 1.0, 0.45),
    ("NQN", "VSS", "qn", "q", 1.0, 0.45),
    # drivers: CLK, CLKB, then PHB and PH at the east end, beside their ports
    ("NDCK", "VSS", "CLK", "qn", 3.0, 0.45),
    ("NDCB", "VSS", "CLKB", "CLK", 2.0, 0.45),
    ("NDPB", "VSS", "PHB", "qn", 2.0, 0.45),
    ("NDPH", "VSS", "PH", "PHB", 0.5, 1.1),
]
P = [
    ("PTE", "EN", "em", "phimb", 1.0, 0.4),
    ("PEM", "VDD", "emb", "em", 2.0, 0.4),
    ("PKE1", "VDD", "k1", "emb", 1.0, 0.4),
    ("PKE2", "em", "k1", "phim", 1.0, 0.4),
    ("PTF", "emb", "es", "phisb", 1.0, 0.4),
    ("PES", "VDD", "e1", "es", 1.0, 0.4),
    ("PKS1", "VDD", "k3", "e1", 1.0, 0.4),
    ("PKS2", "es", "k3", "phis", 1.0, 0.4),
    ("PEB", "VDD", "enqb", "e1", 2.0, 0.4),
    ("PED", "VDD", "ENQ", "enqb", 4.0, 0.4),
    ("PME", "VDD", "phim", "ENQ", 1.0, 0.4),
    ("PMQ", "VDD", "m2", "qn", 1.0, 0.4),
    ("PMS", "phim", "m2", "phis", 1.0, 0.4),
    ("PCM", "VDD", "phimb", "phim", 1.0, 0.4),
    ("PSQ", "VDD", "m4", "q", 1.0, 0.4),
    ("PSM", "phis", "m4", "phim", 1.0, 0.4),
    ("PSE", "phis", "m4", "ENQ", 1.0, 0.4),
    ("PCS", "VDD", "phisb", "phis", 1.0, 0.4),
    ("PTM", "RANGE", "mm", "phimb", 1.0, 0.4),
    ("PMI", "VDD", "mb", "mm", 1.0, 0.4),
    ("PMK", "VDD", "mm", "mb", 0.3, 2.0),
    ("PTS", "mb", "ss", "phisb", 1.0, 0.4),
    ("PSI", "VDD", "q1", "ss", 1.0, 0.4),
    ("PSK", "VDD", "ss", "q1", 0.3, 2.0),
    ("PRB", "VDD", "q1b", "q1", 1.0, 0.4),
    ("PRD", "VDD", "RANGE_Q", "q1b", 2.0, 0.4),
    # the NOR3's stack VDD, s1, s2, q: s1 stays inner, s2 outer
    ("PQE", "VDD", "s1", "enqb", 3.0, 0.4),
    ("PQR", "s2", "s1", "R", 3.0, 0.4),
    ("PQF", "s2", "q", "qb", 3.0, 0.4),
    ("PBS", "VDD", "s3", "S", 2.0, 0.4),
    ("PBF", "s3", "qb", "q", 2.0, 0.4),
    ("PQN", "VDD", "qn", "q", 2.0, 0.4),
    ("PDCK", "VDD", "CLK", "qn", 6.0, 0.4),
    ("PDCB", "VDD", "CLKB", "CLK", 4.0, 0.4),
    ("PDPB", "VDD", "PHB", "qn", 4.0, 0.4),
    ("PDPH", "VDD", "PH", "PHB", 1.0, 1.0),
]
PORTS = ["EN", "S", "R", "RANGE", "CLK", "CLKB", "PH", "PHB", "RANGE_Q", "ENQ"]

cell = Rows("latch", N, P)
cm = cell.cm
# caps west of the rows, beside the ENQ flop, on the middle channel: their bottom plates (es, enqb)
# reach their tracks there
CAPS = [("CPU", "es", X0 - 10.0), ("CPE", "enqb", X0 - 21.0)]
for _, net, xc in CAPS:
    cm.touch(net, xc - 1.4)
cell.draw(PORTS, well_west=X0 - 19.0)      # the ntap strip runs on to the caps' VDD vias

# caps: 7 x 7 um cmim, top plate (TopMetal1) on VDD from the ntap strip, bottom plate (Metal5) on a
# tab to its net's track
y_cap = max(cm.y0 - 1.0, cell.y_p - 0.5 - 7.6)
for name, net, xc in CAPS:
    place(pcell("cmim", w="7u", l="7u"), xc, y_cap)
    yt = cm.y(net)
    via(xc - 1.4, yt, "Metal3", "Metal5")
    box("Metal4", xc - 1.65, yt - 0.25, xc - 1.15, yt + 0.25)      # M4.d: the via's own pad is too small
    box("Metal5", xc - 1.75, min(yt - 0.35, y_cap), xc, max(yt + 0.35, y_cap + 1.0))
    via(xc + 3.5, cell.y_ntap + 0.5, "Metal1", "TopMetal1", 2)
    box("TopMetal1", xc + 2.6, y_cap + 3.5, xc + 4.4, cell.y_ntap + 1.3)
cell.finish()
