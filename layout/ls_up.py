# ls_up, drawn by layout/rows.py with the kit's PCells (library SG13_dev); writes build/gds/ls_up.gds
# klayout -zz -t -r layout/ls_up.py, KLAYOUT_PATH at the kit's klayout folder
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import Rows  # noqa: E402

# devices: name, outer net, inner net, gate, w, l, ng if not 1 (layout/rows.py); None, an empty slot
N = [
    ("MIN", "VSS", "inb", "IN", 1.0, 0.45),
    ("MN1", "VSS", "x", "IN", 4.0, 0.45, 2),
    ("MN2", "VSS", "y", "inb", 4.0, 0.45, 2),
    ("MON", "VSS", "OUT", "x", 2.0, 0.45),
    None,
    None,
]
# MIP's well (VDDL) and the others' (VDD) on different nets: the empty slots over MN1 and MN2 keep them
# apart
P = [
    ("MIP", "VDDL", "inb", "IN", 2.0, 0.4),
    None,
    None,
    ("MP1", "VDD", "x", "y", 0.5, 1.5),
    ("MP2", "VDD", "y", "x", 0.5, 1.5),
    ("MOP", "VDD", "OUT", "x", 4.0, 0.4),
]
PORTS = ["IN", "OUT"]

cell = Rows("ls_up", N, P, bulk={"MIP": "VDDL"})
cell.draw(PORTS)
cell.finish()
