# trim_dec, drawn by layout/rows.py with the kit's PCells (library SG13_dev); writes build/gds/trim_dec.gds
# klayout -zz -t -r layout/trim_dec.py, KLAYOUT_PATH at the kit's klayout folder
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import Rows  # noqa: E402

# devices: name, outer net, inner net, gate, w, l, ng if not 1 (layout/rows.py); None, an empty slot
N, P = [], []
# inverters: TB = not TRIM
for i in range(5):
    N.append((f"MIT{i}n", "VSS", f"TB{i}", f"TRIM{i}", 1.0, 0.45))
    P.append((f"MIT{i}p", "VDD", f"TB{i}", f"TRIM{i}", 2.0, 0.45))
# A lines, two-input NOR of TRIM4/TB4 and TRIM3/TB3; the second PMOS has A outer, so A takes a trunk
for j in range(4):
    a4, a3 = "TRIM4" if j < 2 else "TB4", "TRIM3" if j % 2 == 0 else "TB3"
    N += [(f"MNA{j}n0", "VSS", f"A{j}", a4, 1.0, 0.45), (f"MNA{j}n1", "VSS", f"A{j}", a3, 1.0, 0.45)]
    P += [(f"MNA{j}p0", "VDD", f"NA{j}_0", a4, 4.0, 0.45), (f"MNA{j}p1", f"A{j}", f"NA{j}_0", a3, 4.0, 0.45)]
# B lines, three-input NOR of TRIM2..0 and their inverses: the stack VDD, NB_0 inner, NB_1 outer, B inner
for k in range(8):
    b2, b1, b0 = ("TRIM2" if k < 4 else "TB2", "TRIM1" if k % 4 < 2 else "TB1",
                  "TRIM0" if k % 2 == 0 else "TB0")
    N += [(f"MNB{k}n{i}", "VSS", f"B{k}", g, 1.0, 0.45) for i, g in enumerate((b2, b1, b0))]
    P += [(f"MNB{k}p0", "VDD", f"NB{k}_0", b2, 6.0, 0.45), (f"MNB{k}p1", f"NB{k}_1", f"NB{k}_0", b1, 6.0, 0.45),
          (f"MNB{k}p2", f"NB{k}_1", f"B{k}", b0, 6.0, 0.45)]
PORTS = [f"TRIM{i}" for i in range(5)] + [f"A{j}" for j in range(4)] + [f"B{k}" for k in range(8)]

cell = Rows("trim_dec", N, P)
cell.draw(PORTS)
cell.finish()
