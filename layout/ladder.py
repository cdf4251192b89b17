# ladder, drawn with the kit's PCells (library SG13_dev); writes build/gds/ladder.gds
# klayout -zz -t -r layout/ladder.py, KLAYOUT_PATH at the kit's klayout folder
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (Channel, box, draw_channels, east_ports, fail, n_ties, p_ties, row, rppd,  # noqa: E402
                  trunk_field, via)
import draw  # noqa: E402

# the string as in ladder.sch, rppd w 2 um: each long segment in 8 pieces whose l add up to its l
# (a piece's two heads add 35 Ohm, the same in every long segment, so VM stays at VDD/2)
SEGMENTS = [("RT", [80.33] * 7 + [80.32]),             # 642.63
            ("RH", [6.095]),
            ("RMH", [77.94] * 8),                      # 623.52
            ("RML", [77.94] * 8),
            ("RL", [6.095]),
            ("RB", [80.26] * 7 + [80.27])]             # 642.09
TAPS = ["VDD", "th0", "th1", "VM", "tl1", "tl0", "nb"]  # before, between and after the segments
W_R, PITCH_R = 2.0, 3.0

# name, w, l, ng, bottom bar (even strips), top bar (odd strips), gate, gate side
N_ROW = [("MEN", 20.0, 0.45, 4, "VSS", "nb", "EN", "t"),
         ("MINN", 1.0, 0.45, 1, "VSS", "rangeb", "RANGE", "t"),
         ("MH1N", 1.0, 0.45, 1, "VH0", "th1", "RANGE", "t"),
         ("MH0N", 1.0, 0.45, 1, "VH0", "th0", "rangeb", "t"),
         ("ML1N", 1.0, 0.45, 1, "VL0", "tl1", "RANGE", "t"),
         ("ML0N", 1.0, 0.45, 1, "VL0", "tl0", "rangeb", "t")]
# the PMOS taps go up to the string's channel, their outputs and gates down
P_ROW = [("MINP", 2.0, 0.4, 1, "rangeb", "VDD", "RANGE", "b"),
         ("MH1P", 1.0, 0.4, 1, "VH0", "th1", "rangeb", "b"),
         ("MH0P", 1.0, 0.4, 1, "VH0", "th0", "RANGE", "b"),
         ("ML1P", 1.0, 0.4, 1, "VL0", "tl1", "rangeb", "b"),
         ("ML0P", 1.0, 0.4, 1, "VL0", "tl0", "RANGE", "b")]


draw.start("ladder")
X0 = 3.0
Y_N = 6.0
H_N = max(d[1] / d[3] for d in N_ROW)
# RANGE and rangeb on tracks at one side of each channel, rails or quiet nets between them and the
# taps and outputs: rangeb beside VH0 kicked VH0 by 80 mV at a range change (doc/notes/layout-ladder.md)
CNB = Channel("CN_bot", Y_N - 3.5, -0.6, ["VSS", "VH0", "VL0"])
CNT = Channel("CN_top", Y_N + H_N + 2.2, 0.6,
              ["RANGE", "rangeb", "EN", "nb", "VSS", "th1", "th0", "tl1", "tl0"])
CPB = Channel("CP_bot", CNT.y0 + 0.6 * 9 + 0.6 * 6, -0.6, ["RANGE", "rangeb", "VDD", "VH0", "VSS", "VL0"])
Y_P = CPB.y0 + 2.1
H_P = max(d[1] / d[3] for d in P_ROW)
Y_NTAP = Y_P + H_P + 1.9
CPT = Channel("CP_top", Y_NTAP + 2.4, 0.6, ["VSS", "VDD", "th0", "th1", "VM", "tl1", "tl0", "nb"])
YR = CPT.y0 + 0.6 * 7 + 2.0                     # bottom of every resistor body

x_n = row("n", X0, Y_N, N_ROW, 1.4, CNB, CNT)
x_p = row("p", X0, Y_P, P_ROW, 1.4, CPB, CPT)
n_ties(X0, x_n, Y_N, H_N, CNB)
p_ties(X0, x_p, Y_P, Y_NTAP, CPT)

# the string: a dummy, the segments' pieces in series (serpentine, node i joins pieces i and i + 1 at
# the top for odd i), a dummy; RMH beside RML about VM
live = [(name, l) for name, pieces in SEGMENTS for l in pieces]
run = [("dummy", live[0][1])] + live + [("dummy", live[-1][1])]
X_R = -1.0


def px(p):
    return X_R + p * PITCH_R


def head_y(p, end):
    return YR - 0.28 if end == "b" else YR + run[p][1] + 0.28


for p, (_, l) in enumerate(run):
    rppd(px(p), YR, W_R, l)
ends = [0]                                       # index in run of each segment's first piece
for _, pieces in SEGMENTS:
    ends.append(ends[-1] + len(pieces))
taps = {"VDD": (px(1) + 1.0, head_y(1, "b")), "nb": (px(len(live)) + 1.0, head_y(len(live), "b"))}
for p in range(1, len(live)):
    end = "t" if p % 2 else "b"
    xa, xb = px(p), px(p + 1)
    ya, yb = head_y(p, end), head_y(p + 1, end)
    yhi = max(ya, yb)
    box("Metal1", xa + 0.02, yhi - 0.15, xb + W_R - 0.02, yhi + 0.15)
    xl = xa if ya < yb else xb
    box("Metal1", xl + 0.02, min(ya, yb) - 0.15, xl + W_R - 0.02, yhi + 0.15)
    if p in ends:
        # a segment's end: its tap on the lower head, so that the stub down stays short
        tap = TAPS[ends.index(p)]
        taps[tap] = (xl + 1.0, min(ya, yb)) if ya != yb else (xb - 0.5, yhi)
for tap, (xt, yt) in taps.items():
    via(xt, yt, "Metal1", "Metal2")
    CPT.add(tap, xt, yt)
# dummies: both heads on VSS, so LVS drops them
for p in (0, len(run) - 1):
    xd = px(p) + 1.0
    yb, yt = head_y(p, "b"), head_y(p, "t")
    via(xd, yb, "Metal1", "Metal2")
    via(xd, yt, "Metal1", "Metal2")
    box("Metal2", xd - 0.15, yb, xd + 0.15, yt)
    CPT.add("VSS", xd, yb)

# shields: rail tracks the length of the rows
for ch, net in ((CNT, "VSS"), (CPB, "VDD"), (CPB, "VSS")):
    ch.touch(net, X0 - 1.0)
    ch.touch(net, max(x_n, x_p))
# trunks east of the rows, one for each net in more than one channel
channels = [CNB, CNT, CPB, CPT]
# the range nets' trunks first, the outputs' between rails
order = ["RANGE", "rangeb", "VDD", "VH0", "VSS", "VL0", "nb", "EN", "th0", "th1", "tl0", "tl1", "VM"]
trunk_field(channels, max(x_n, x_p) + 1.5, 0.7, order)
if {n for ch in channels for n in ch.nets if sum(n in c.nets for c in channels) > 1} - set(order):
    fail("a net without its place in the trunk order")

east_ports({"VDD": CPT, "VSS": CNB, "EN": CNT, "RANGE": CNT, "VH0": CPB, "VM": CPT, "VL0": CPB})
draw_channels(channels)

draw.write()
