# ls_down, drawn by layout/rows.py with the kit's PCells (library SG13_dev); writes build/gds/ls_down.gds
# klayout -zz -t -r layout/ls_down.py, KLAYOUT_PATH at the kit's klayout folder
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import Rows  # noqa: E402

# devices: name, outer net, inner net, gate, w, l, ng if not 1 (layout/rows.py); None, an empty slot
N = [
    ("MIN", "VSS", "outb", "IN", 1.0, 0.45),
    ("MON", "VSS", "OUT", "outb", 1.0, 0.45),
]
P = [
    ("MIP", "VDDL", "outb", "IN", 2.0, 0.4),
    ("MOP", "VDDL", "OUT", "outb", 2.0, 0.4),
]
PORTS = ["IN", "OUT"]

cell = Rows("ls_down", N, P, well="VDDL")
cell.draw(PORTS)
cell.finish()
