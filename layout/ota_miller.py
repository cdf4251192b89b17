# ota_miller, drawn with the kit's PCells (library SG13_dev); writes build/gds/ota_miller.gds
# klayout -zz -t -r layout/ota_miller.py, KLAYOUT_PATH at the kit's klayout folder
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (Channel, act_width, box, draw_channels, east_ports, fail, mos, n_ties, p_ties,  # noqa: E402
                  pcell, place, rppd, trunk_field, via)
from follower import merge_close  # noqa: E402
import draw  # noqa: E402

GAP = 0.9                                    # active to active in a row
CC = 18.2                                    # XCC, OUT over nz
RZ = (1.0, 19.0)
RB = (0.5, 110.7, 15)                        # one PCell with its bends, as the schematic has it
CM_TRACKS = 10
CNB_TRACKS = 9

# w, l, ng, bottom bar (even strips), top bar (odd strips), gate; every gate contact below its device.
# Pair and mirror: units of one finger, ABBA between dummies. MT's and M7's three and six even strips
# take tail and VSS; MNB's diode and MSB keep nbias and rb under the row, MSB over RB's heads.
N_ROW = [
    ("MSB", 1.0, 0.45, 1, "rb", "nbias", "EN"),
    ("dummy", 4.0, 2.0, 1, "VSS", "VSS", "VSS"),
    ("M1", 4.0, 2.0, 1, "tail", "n1", "INN"),
    ("M2", 4.0, 2.0, 1, "tail", "n2", "INP"),
    ("M2", 4.0, 2.0, 1, "tail", "n2", "INP"),
    ("M1", 4.0, 2.0, 1, "tail", "n1", "INN"),
    ("dummy", 4.0, 2.0, 1, "VSS", "VSS", "VSS"),
    ("MT", 8.0, 2.0, 4, "tail", "VSS", "nbias"),
    ("MNB", 6.0, 2.0, 3, "nbias", "VSS", "nbias"),
    ("M7", 20.0, 2.0, 10, "VSS", "OUT", "nbias"),
    ("MPD", 2.0, 0.45, 1, "VSS", "OUT", "enb"),
    ("MIN", 1.0, 0.45, 1, "enb", "VSS", "EN"),
    ("MDB", 1.0, 0.45, 1, "nbias", "VSS", "enb"),
]
P_ROW = [
    ("dummy", 4.0, 1.0, 1, "VDD", "VDD", "VDD"),
    ("M3", 4.0, 1.0, 1, "n1", "VDD", "n1"),
    ("M4", 4.0, 1.0, 1, "n2", "VDD", "n1"),
    ("M4", 4.0, 1.0, 1, "n2", "VDD", "n1"),
    ("M3", 4.0, 1.0, 1, "n1", "VDD", "n1"),
    ("dummy", 4.0, 1.0, 1, "VDD", "VDD", "VDD"),
    ("M6", 40.0, 1.0, 10, "OUT", "VDD", "n2"),
    ("MPU", 1.0, 0.4, 1, "n2", "VDD", "EN"),
    ("MIP", 2.0, 0.4, 1, "enb", "VDD", "EN"),
]


def row(kind, x, y, devices, chb, cht):
    for name, w, l, ng, bot, top, gate in devices:
        cols = {"b": 0.15, "t": 0.15 + l + 0.38, "g": 0.75}
        mos(kind, w, l, ng, x, y, bot, top, gate, "b", cols, {"b": chb, "t": cht, "g": chb})
        x += act_width(l, ng) + GAP
    return x - GAP


draw.start("ota_miller")
x0 = 3.0
yn = 25.0
hn = max(w / ng for _, w, _, ng, *_ in N_ROW)
hp = max(w / ng for _, w, _, ng, *_ in P_ROW)
cnb = Channel("CN_bot", yn - 3.5, -0.6, ["VSS"])
cm = Channel("CM", yn + hn + 2.2, 0.6)
yp = cm.y0 + 0.6 * (CM_TRACKS - 1) + 2.1
yntap = yp + hp + 1.9
cpt = Channel("CP_top", yntap + 2.4, 0.6, ["VDD"])

x_n = row("n", x0, yn, N_ROW, cnb, cm)
x_p = row("p", x0, yp, P_ROW, cm, cpt)
x_end = max(x_n, x_p)
# each row's tap, well and implant as long as the row
n_ties(x0, x_n, yn, hn, cnb)
p_ties(x0, x_p, yp, yntap, cpt)

# RB under the NMOS row's channel, its legs along x and both heads at its west end, under MSB
y_rb = cnb.y0 - 0.6 * (CNB_TRACKS - 1) - 1.2
x_rb = x0 + 0.45
place(pcell("rppd", w=f"{RB[0]}u", l=f"{RB[1]}u", b=RB[2]), x_rb, y_rb, 270)
via(x_rb - 0.28, y_rb - 0.25, "Metal1", "Metal2")
cnb.add("rb", x_rb - 0.28, y_rb - 0.25)
# the lower head steps west, so that its stub passes the upper head's via
box("Metal1", x_rb - 2.3, y_rb - 10.68, x_rb - 0.17, y_rb - 10.22)
via(x_rb - 2.0, y_rb - 10.45, "Metal1", "Metal2")
cnb.add("VDD", x_rb - 2.0, y_rb - 10.45)

# XCC east of the rows, its plate centred on OUT's track, a TopMetal1 tab west to OUT's via; RZ
# between them, from n2's track up to a Metal5 strap onto the bottom plate (nz)
x_rz = x_end + 3.0
xc = x_rz + 5.0
y_out = cm.y("OUT")
yc = y_out - CC / 2
place(pcell("cmim", w=f"{CC}u", l=f"{CC}u"), xc, yc)
box("TopMetal1", xc - 2.8, y_out - 1.0, xc + 1.0, y_out + 1.0)
via(xc - 2.0, y_out, "Metal3", "TopMetal1", 2)
cm.touch("OUT", xc - 2.0)
y_rz = cm.y("n2") + 1.0
rppd(x_rz, y_rz, *RZ)
via(x_rz + 0.5, y_rz - 0.28, "Metal1", "Metal2")
cm.add("n2", x_rz + 0.5, y_rz - 0.28)
y_nz = y_rz + RZ[1] + 0.28
via(x_rz + 0.5, y_nz, "Metal1", "Metal5", 2)
box("Metal5", x_rz, y_nz + 0.35, x_rz + 1.0, yc + CC - 2.0)
box("Metal5", x_rz, yc + CC - 2.0, xc, yc + CC)

# nets in more than one channel on trunks west of the rows
channels = [cnb, cm, cpt]
trunk_field(channels, x0 - 2.5, -0.7)

east_ports({"VDD": cpt, "VSS": cnb, "EN": cnb, "INP": cnb, "INN": cnb, "OUT": cm})
if len(cm.nets) > CM_TRACKS or len(cnb.nets) > CNB_TRACKS:
    fail(f"tracks: {len(cm.nets)} between the rows, {len(cnb.nets)} under them")
for ch in channels:
    merge_close(ch)
draw_channels(channels)
draw.write()
