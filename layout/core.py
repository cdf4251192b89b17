# core, drawn with the kit's PCells (library SG13_dev); writes build/gds/core.gds
# klayout -zz -t -r layout/core.py, KLAYOUT_PATH at the kit's klayout folder
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (Channel, act_width, box, draw_channels, east_ports, mos, n_ties, p_ties,  # noqa: E402
                  pcell, place, ptap_row, rppd, trunk, via)
import draw  # noqa: E402

# mirrors' stack, as in core.sch: finger w, then mirror and cascode fingers a unit, and units (MPM
# 108/2 ng=18 with MPMC 144/0.5 ng=24 is 6 units of 3 and 4 fingers). A unit is drawn with its cascode
# above it, so that the devices interleave; LVS adds the parallel units back up.
P_MIR = {"MPN": (6.0, 3, 4, 6), "MPM": (6.0, 3, 4, 6), "MPU": (6.0, 3, 4, 6), "MPB2": (6.0, 3, 4, 3),
         "MPB1": (6.0, 3, 4, 2)}
P_L, P_CASC_L = 2.0, 0.5
N_MIR = {"MNM": (7.0, 5, 10, 2), "MND": (7.0, 5, 10, 2), "MNB1": (7.0, 3, 6, 1), "MNB2": (7.0, 5, 10, 1)}
N_L, N_CASC_L = 2.0, 0.5
MPCB = (1.0, 0.5)                            # VCP diode, w and l
MNCB = (0.5, 0.5)                            # VCN diode
MCC = (20.0, 20.0, 2)                        # MPCC, MNCC: the cascode biases' bypass, w, l, ng
RC = (0.5, [120.0] * 10)                     # RCP and RCN: w, pieces of l (1200 um)
RD = (2.0, [104.56] * 5 + [104.55])          # RDP and RDN: w, pieces of l (627.35 um)
P_DUMMIES, N_DUMMIES = 1, 1                  # dummy units at each end of a mirror row

# mirror outputs: mid node (mirror drain, cascode source) and cascode drain
P_NETS = {"MPM": ("PX0", "PG"), "MPU": ("PX1", "NP"), "MPN": ("PX2", "NG"), "MPB1": ("PX3", "IBFN"),
          "MPB2": ("PX4", "IBCN")}
N_NETS = {"MNM": ("NX0", "NG"), "MND": ("NX1", "NN"), "MNB1": ("NX3", "IBFP"), "MNB2": ("NX4", "IBCP")}

# single devices: name, w, l, ng, bottom bar (even strips), top bar (odd strips), gate, gate side.
# TRI leaves each row on one side and PH, PHB on the other (TRI never runs beside them); NN, the
# N switches' common source, leaves upward with TRI, away from the PH and PHB tracks.
P_SINGLES = [
    ("MPCB", MPCB[0], MPCB[1], 1, "VDD", "VCP", "VCP", "t"),
    ("MPCC", MCC[0], MCC[1], MCC[2], "VDD", "VDD", "VCP", "t"),
    ("MENN", 2.0, 0.45, 1, "VDD", "RB2", "ENB", "b"),
    ("MEIp", 2.0, 0.45, 1, "VDD", "ENB", "EN", "b"),
    ("MRQIp", 2.0, 0.45, 1, "VDD", "RQB", "RANGE_Q", "b"),
    ("MC1p1", 4.0, 0.45, 1, "VDD", "C1a", "RANGE_Q", "b"),
    ("MC1p2", 4.0, 0.45, 1, "C1a", "CON", "CHD", "b"),
    ("MC2p1", 4.0, 0.45, 1, "VDD", "C2a", "RQB", "b"),
    ("MC2p2", 4.0, 0.45, 1, "C2a", "CHD", "CON", "b"),
    ("MCONIp", 2.0, 0.45, 1, "VDD", "CONB", "CON", "b"),
    ("MCHDIp", 2.0, 0.45, 1, "VDD", "CHDB", "CHD", "b"),
    ("MBHp", 8.0, 0.45, 2, "VL", "CBT", "CHDB", "b"),
    ("MBTp", 40.0, 0.45, 8, "TRI", "CBT", "CONB", "b"),
    ("MPS", 2.0, 0.45, 1, "TRI", "NP", "PHB", "t"),
    ("MPA", 2.0, 0.45, 1, "DP", "NP", "PH", "t"),
]
MNF = ("MNF", 40.0, 1.0, 4, "FB", "PG", "GATE", "b")      # first in its row: FB and PG stay short
N_SINGLES = [
    ("MNCB", MNCB[0], MNCB[1], 1, "VSS", "VCN", "VCN", "t"),
    ("MNCC", MCC[0], MCC[1], MCC[2], "VSS", "VSS", "VCN", "t"),
    ("MENP", 2.0, 0.45, 1, "VSS", "RB1", "EN", "b"),
    ("MEIn", 1.0, 0.45, 1, "VSS", "ENB", "EN", "b"),
    ("MRQIn", 1.0, 0.45, 1, "VSS", "RQB", "RANGE_Q", "b"),
    ("MC1n1", 1.0, 0.45, 1, "VSS", "CON", "RANGE_Q", "b"),
    ("MC1n2", 1.0, 0.45, 1, "VSS", "CON", "CHD", "b"),
    ("MC2n1", 1.0, 0.45, 1, "VSS", "CHD", "RQB", "b"),
    ("MC2n2", 1.0, 0.45, 1, "VSS", "CHD", "CON", "b"),
    ("MCONIn", 1.0, 0.45, 1, "VSS", "CONB", "CON", "b"),
    ("MCHDIn", 1.0, 0.45, 1, "VSS", "CHDB", "CHD", "b"),
    ("MBHn", 4.0, 0.45, 1, "CBT", "VL", "CHD", "b"),
    ("MBTn", 20.0, 0.45, 4, "CBT", "TRI", "CON", "b"),
    ("MH", 2.0, 0.45, 1, "VSS", "TRI", "ENB", "b"),
    ("MNS", 2.0, 0.45, 1, "NN", "TRI", "PHB", "b"),
    ("MNA", 2.0, 0.45, 1, "NN", "DN", "PH", "b"),
]

draw.start("core")


# R5 run: a dummy, RF0..RF7, RS30..RS0, a dummy, side by side in series (serpentine); taps below
PITCH_R = 3.0
YB_SW = 12.2                                 # MSB's active
YA_SW = YB_SW + 10.0 + 0.8                   # MSA's active, its X bar on MSB's
YA_TIE = YA_SW + 10.0 + 1.6                  # tie row above the switches
YR = 38.5                                    # bottom of every resistor body
X_R5 = 64.0
RF_L = 125.84
RS_L = [21.60, 21.30, 21.00, 20.70, 20.41, 20.11, 19.83, 19.55, 19.27, 19.00, 18.72, 18.46, 18.20,
        17.95, 17.68, 17.44, 17.19, 16.95, 16.70, 16.47, 16.24, 16.00, 15.77, 15.55, 15.33, 15.11,
        14.89, 14.68, 14.48, 14.26, 14.06]  # RS0 .. RS30
run = [("dummy", RF_L)] + [(f"RF{i}", RF_L) for i in range(8)] + \
      [(f"RS{k}", RS_L[k]) for k in range(30, -1, -1)] + [("dummy", RS_L[0])]
nodes = ["FB"] + [f"RF{i}" for i in range(7)] + [f"T{k}" for k in range(31, -1, -1)]
C1 = Channel("C1", 8.0, -0.6, ["VSS"] + [f"A{j}" for j in range(4)] + [f"B{j}" for j in range(8)])
C2 = Channel("C2", 36.9, -0.6)


def head_y(p, end):
    return YR - 0.28 if end == "b" else YR + run[p][1] + 0.28


for p, (name, l) in enumerate(run):
    rppd(X_R5 + p * PITCH_R, YR, 2.0, l)
# node i + 1 joins bars i + 1 and i + 2, at the top for even i; a top joint climbs to the taller head
junction = {}
for i in range(len(nodes) - 2):
    pa, pb = i + 1, i + 2
    end = "t" if i % 2 == 0 else "b"
    xa, xb = X_R5 + pa * PITCH_R, X_R5 + pb * PITCH_R
    ya, yb = head_y(pa, end), head_y(pb, end)
    yhi = max(ya, yb)
    box("Metal1", xa + 0.02, yhi - 0.15, xb + 1.98, yhi + 0.15)
    xl = xa if ya < yb else xb
    box("Metal1", xl + 0.02, min(ya, yb) - 0.15, xl + 1.98, yhi + 0.15)
    junction[nodes[i + 1]] = (xb - 0.5, yhi)
junction["FB"] = (X_R5 + PITCH_R + 1.0, head_y(1, "b"))
plast = len(run) - 2
junction["T0"] = (X_R5 + (plast + 1) * PITCH_R - 0.5, head_y(plast, "t"))
box("Metal1", X_R5 + plast * PITCH_R + 0.02, head_y(plast, "t") - 0.15, junction["T0"][0] + 0.3,
    head_y(plast, "t") + 0.15)
via(*junction["FB"], "Metal1", "Metal2")
C2.add("FB", *junction["FB"])
# dummies: both heads on VSS, so LVS drops them
for p in (0, len(run) - 1):
    xd = X_R5 + p * PITCH_R + 1.0
    yb, yt = head_y(p, "b"), head_y(p, "t")
    via(xd, yb, "Metal1", "Metal2")
    via(xd, yt, "Metal1", "Metal2")
    box("Metal2", xd - 0.15, yb, xd + 0.15, yt)
    if p == 0:
        C2.add("VSS", xd, yb)
    else:
        box("Metal2", xd - 0.15, YA_TIE + 0.5, xd + 0.15, yb)
        via(xd, YA_TIE + 0.5, "Metal1", "Metal2")

# tap switches: column k under T_k, MSA (T_k, A, X_k) over MSB (X_k, B, VSS) on one X bar
for k in range(32):
    xk = junction[f"T{k}"][0]
    ox = xk - 0.98                           # active 1.96 wide, its middle strip at xk
    mos("n", 20.0, 0.45, 2, ox, YB_SW, "VSS", f"X{k}", f"B{k % 8}", "b", {"g": 0.38}, {"g": C1})
    mos("n", 20.0, 0.45, 2, ox, YA_SW, f"X{k}", f"T{k}", f"A{k // 8}", "t", {"t": 0.98, "g": 1.58},
        {"g": C1})
    xt, yt = junction[f"T{k}"]
    via(xt, yt, "Metal1", "Metal2")
    box("Metal2", xt - 0.15, YA_SW + 10.4, xt + 0.15, yt)
    box("Metal1", xk + 1.25, 9.5, xk + 1.55, YB_SW - 0.25)     # VSS bar to the lower tie row
x_sw0, x_sw1 = junction["T31"][0] - 1.6, X_R5 + len(run) * PITCH_R
box("Metal1", x_sw0, YB_SW - 0.55, x_sw1, YB_SW - 0.25)
ptap_row(x_sw0, x_sw1, 9.4)
ptap_row(x_sw0, x_sw1, YA_TIE)
box("Metal1", x_sw0, 9.5, x_sw0 + 0.4, YA_TIE + 0.9)           # both tie rows and the bar
box("ThickGateOx", x_sw0 - 0.5, 9.0, x_sw1 + 0.5, YA_TIE + 1.4)
via(x_sw0 + 0.2, 9.9, "Metal1", "Metal2")
C1.add("VSS", x_sw0 + 0.2, 9.9)


# bias and dump resistors: strings of an even count of pieces, both ends at the bottom
def string(x0, pitch, w, pieces, first, last):
    for p, l in enumerate(pieces):
        rppd(x0 + p * pitch, YR, w, l)
    for p in range(len(pieces) - 1):
        y = YR + max(pieces[p], pieces[p + 1]) + 0.28 if p % 2 == 0 else YR - 0.28
        box("Metal1", x0 + p * pitch + 0.02, y - 0.15, x0 + (p + 1) * pitch + w - 0.02, y + 0.15)
        if p % 2 == 0 and pieces[p] != pieces[p + 1]:
            xl = x0 + (p if pieces[p] < pieces[p + 1] else p + 1) * pitch
            box("Metal1", xl + 0.02, YR + min(pieces[p], pieces[p + 1]) + 0.13, xl + w - 0.02, y + 0.15)
    for net, p in ((first, 0), (last, len(pieces) - 1)):
        xe = x0 + p * pitch + w / 2
        via(xe, YR - 0.28, "Metal1", "Metal2")
        C2.add(net, xe, YR - 0.28)


RC_PITCH = 1.6
X_RD = X_R5 - 1.0 - 2 * len(RD[1]) * PITCH_R
X_RC = X_RD - 3.0 - 2 * len(RC[1]) * RC_PITCH
string(X_RC, RC_PITCH, RC[0], RC[1], "VCP", "RB1")
string(X_RC + len(RC[1]) * RC_PITCH, RC_PITCH, RC[0], RC[1], "RB2", "VCN")
string(X_RD, PITCH_R, RD[0], RD[1], "DP", "VSS")
string(X_RD + len(RD[1]) * PITCH_R, PITCH_R, RD[0], RD[1], "VDD", "DN")


# mirrors and the other MOS: NMOS row below the PMOS row, each between a channel below and one above
def centroid_row(units, dummies):
    """Unit names in a mirror-symmetric row: each device's units split between the halves and dealt
    in turn (so that devices interleave), an odd unit in the middle, dummies at both ends."""
    half, left = [], {k: u[3] // 2 for k, u in units.items()}
    while any(left.values()):
        for k in units:
            if left[k]:
                half.append(k)
                left[k] -= 1
    middle = [k for k, u in units.items() if u[3] % 2]
    return ["dummy"] * dummies + half + middle + half[::-1] + ["dummy"] * dummies


def stack(kind, x, y, w, ngm, ngc, lm, lc, src, gate, mid, drain, cgate, chb, cht):
    """Mirror unit (ngm fingers of w, l = lm) with its cascode unit (ngc fingers, l = lc) above it, on
    one mid-node bar."""
    aw = max(act_width(lm, ngm), act_width(lc, ngc), 2.6)
    mos(kind, w * ngm, lm, ngm, x, y, src, mid, gate, "b", {"b": 0.15, "g": 1.35}, {"b": chb, "g": chb})
    mos(kind, w * ngc, lc, ngc, x, y + w + 0.8, mid, drain, cgate, "t",
        {"b": 2.45, "t": lc + 0.53, "g": lc + 1.25}, {"b": cht, "t": cht, "g": cht})
    box("Metal1", x, y + w + 0.25, x + aw, y + w + 0.55)
    return aw


def single(kind, x, y, w, l, ng, bot, top_net, gate, gside, chb, cht):
    cols = {"b": 0.15, "t": 0.15 + (l + 0.38), "g": 0.75 if gside == "b" else 0.35}
    mos(kind, w, l, ng, x, y, bot, top_net, gate, gside, cols,
        {"b": cht if bot == "NN" else chb, "t": cht, "g": chb if gside == "b" else cht})
    return act_width(l, ng)


def mirror_row(kind, x, y, units, nets, l, lc, dummies, rail, chb, cht):
    for name in centroid_row(units, dummies):
        if name == "dummy":
            (w, ngm, ngc, _), g, cg, mid, drain = units[next(iter(units))], rail, rail, rail, rail
        else:
            (w, ngm, ngc, _), g = units[name], ("PG" if kind == "p" else "NG")
            cg = "VCP" if kind == "p" else "VCN"
            mid, drain = nets[name]
        x += stack(kind, x, y, w, ngm, ngc, l, lc, rail, g, mid, drain, cg, chb, cht) + 0.9
    return x


def height(units, singles):
    return max([2 * u[0] + 0.8 for u in units.values()] + [w / ng for _, w, _, ng, *_ in singles + [MNF]])


X_ROW = X_R5 + 9 * PITCH_R + 4.0
Y_N = 74.5
H_N = height(N_MIR, N_SINGLES)
# PH and PHB take the tracks next to their rows, with a rail between them and the rest; the switches'
# sources NP and NN lie between a rail and its bypassed cascode bias, an empty track (None) each side
CNB = Channel("CN_bot", Y_N - 3.5, -0.6, ["PH", "PHB", "VSS"])
CNT = Channel("CN_top", Y_N + H_N + 2.2, 0.6, ["VSS", None, "NN", None, "VCN", "NX0", "NX1", "NX3", "NX4"])
Y_P = CNT.y0 + 0.6 * 24 + 3.1 + 0.6 * 16    # room for 24 and 16 tracks; the check below holds it
H_P = height(P_MIR, P_SINGLES)
CPB = Channel("CP_bot", Y_P - 2.1, -0.6)
Y_NTAP = Y_P + H_P + 1.9
CPT = Channel("CP_top", Y_NTAP + 2.4, 0.6, ["PH", "PHB", "VDD", None, "NP", None, "VCP", "PX0", "PX1"])

x = mirror_row("p", X_ROW, Y_P, P_MIR, P_NETS, P_L, P_CASC_L, P_DUMMIES, "VDD", CPB, CPT) + 1.0
x_east = x
for name, w, l, ng, b, t, g, gs in P_SINGLES:
    x += single("p", x, Y_P, w, l, ng, b, t, g, gs, CPB, CPT) + 1.4
x_end = x
p_ties(X_ROW, x_end, Y_P, Y_NTAP, CPT)

# the NMOS row's singles end under the PMOS row's, so that TRI's tracks stay short
x = X_ROW + single("n", X_ROW, Y_N, *MNF[1:], CNB, CNT) + 1.4
x = mirror_row("n", x, Y_N, N_MIR, N_NETS, N_L, N_CASC_L, N_DUMMIES, "VSS", CNB, CNT) + 1.0
x = max(x, x_end - sum(act_width(l, ng) + 1.4 for _, _, l, ng, *_ in N_SINGLES))
x_east = min(x, x_east)
for name, w, l, ng, b, t, g, gs in N_SINGLES:
    x += single("n", x, Y_N, w, l, ng, b, t, g, gs, CNB, CNT) + 1.4
x_end = max(x, x_end)
n_ties(X_ROW, x, Y_N, H_N, CNB)

# C0 and the bank: one cmim array of 7 x 11 units in a ring of dummy units on VSS. T is a C0 unit
# (TRI), B a bank unit (CBT): point-symmetric about the centre, so both centroids sit there. Each net
# is a few blocks rather than a checkerboard, so that few TRI plates face CBT plates: the top plates
# of a block join on TopMetal1, and the blocks join on a TopMetal2 line in the gap under the array
# (TRI) or over it (CBT). Lines across the plates of a checkerboard coupled TRI to CBT by 224 fF,
# lines between its rows by 77 fF (doc/notes/core-layout.md).
CAP_ROWS = [            # top row first
    "BBTTBTTTTBB",
    "BBTTBTTTTBB",
    "BBTTBTBTTBB",
    "BBTTBBBTTBB",
    "BBTTBTBTTBB",
    "BBTTTTBTTBB",
    "BBTTTTBTTBB",
]
assert all(row == twin[::-1] for row, twin in zip(CAP_ROWS, CAP_ROWS[::-1]))
assert sum(r.count("T") for r in CAP_ROWS) == 38 and sum(r.count("B") for r in CAP_ROWS) == 39
UX, UY = 14.0, 12.0                          # unit pitch
GAP_LINE = 15.6                              # row pitch at a line: the gap holds a line and its tabs
NCOL, NROW = len(CAP_ROWS[0]) + 2, len(CAP_ROWS) + 2
X_CAP = x_end + 20.0
Y_CAP = 10.0
unit = pcell("cmim", w="10u", l="10u")
row_y = [Y_CAP] + [Y_CAP + GAP_LINE + UY * r for r in range(NROW - 2)]
row_y.append(row_y[-1] + GAP_LINE)


def ucell(i, j):
    if i in (0, NCOL - 1) or j in (0, NROW - 1):
        return "dummy"
    return "TRI" if CAP_ROWS[NROW - 2 - j][i - 1] == "T" else "CBT"


for i in range(NCOL):
    for j in range(NROW):
        ux, uy = X_CAP + UX * i, row_y[j]
        place(unit, ux, uy)
        # bottom plates: one Metal5 net
        if i < NCOL - 1:
            box("Metal5", ux + 10.6, uy + 4.0, ux + UX - 0.6, uy + 6.0)
        if j < NROW - 1:
            box("Metal5", ux + 1.0, uy + 10.6, ux + 3.0, row_y[j + 1] - 0.6)
        # top plates: a TopMetal1 bridge to each neighbour of the same net (the ring's: along the ring)
        net = ucell(i, j)
        ring = net == "dummy"
        if i < NCOL - 1 and ucell(i + 1, j) == net and (not ring or j in (0, NROW - 1)):
            box("TopMetal1", ux + 10.0, uy + 3.5, ux + UX, uy + 6.5)
        if j < NROW - 1 and ucell(i, j + 1) == net and (not ring or i in (0, NCOL - 1)):
            box("TopMetal1", ux + 3.5, uy + 10.0, ux + 6.5, row_y[j + 1])
# the ring's top plates to the bottom plates at the four corners
for i, j in ((0, 0), (NCOL - 2, 0), (0, NROW - 1), (NCOL - 2, NROW - 1)):
    xv, yv = X_CAP + UX * i + (10.0 + UX) / 2, row_y[j] + 5.0
    box("TopVia1", xv - 0.21, yv - 0.21, xv + 0.21, yv + 0.21)
# the lines: a tab from each block's unit next to the gap, TRI under the array and CBT over it
xw = X_CAP - 6.0
xe = X_CAP + UX * NCOL + 1.0
y_line = {"TRI": (row_y[0] + 10.0 + row_y[1]) / 2, "CBT": (row_y[-2] + 10.0 + row_y[-1]) / 2}
tabs = {"TRI": (1, [3, 8]), "CBT": (NROW - 2, [2, 5, 10])}
for net, (j, cols) in tabs.items():
    yc = y_line[net]
    for i in cols:
        assert ucell(i, j) == net
        ux, uy = X_CAP + UX * i, row_y[j]
        if net == "TRI":
            box("TopMetal1", ux + 3.5, yc - 0.95, ux + 6.5, uy)
        else:
            box("TopMetal1", ux + 3.5, uy + 10.0, ux + 6.5, yc + 0.95)
        via(ux + 5.0, yc, "TopMetal1", "TopMetal2")
box("TopMetal2", xw, y_line["TRI"] - 1.0, X_CAP + UX * max(tabs["TRI"][1]) + 6.0, y_line["TRI"] + 1.0)
box("TopMetal2", X_CAP + UX * min(tabs["CBT"][1]) + 4.0, y_line["CBT"] - 1.0, xe + 2.0, y_line["CBT"] + 1.0)
# TRI: the west spine up to TRI's two tracks
y_tri = [CNT.y("TRI"), CPB.y("TRI")]
box("TopMetal2", xw, y_line["TRI"] - 1.0, xw + 2.0, max(y_tri) + 1.0)
for ch, y in zip((CNT, CPB), y_tri):
    via(xw + 1.0, y, "Metal3", "TopMetal2", 2)
    ch.touch("TRI", xw + 1.0)
# CBT: up the east spine, west above the array, down on Metal4 to its track
y_run = row_y[-1] + 13.0
y_cbt = CPT.y("CBT")
box("TopMetal2", xe, y_line["CBT"] - 1.0, xe + 2.0, y_run + 1.0)
box("TopMetal2", X_CAP - 14.0, y_run - 1.0, xe + 2.0, y_run + 1.0)
via(X_CAP - 13.0, y_run, "Metal4", "TopMetal2", 2)
box("Metal4", X_CAP - 13.15, y_cbt, X_CAP - 12.85, y_run)
via(X_CAP - 13.0, y_cbt, "Metal3", "Metal4")
CPT.touch("CBT", X_CAP - 13.0)
# CK (7 x 7 um, CBT over CHD): beside the array under CBT's line above it; its bottom plate down on
# Metal5 to CHD's track under the PMOS row
xk, yk = X_CAP - 10.0, y_run - 3.5
place(pcell("cmim", w="7u", l="7u"), xk, yk)
via(xk + 3.5, y_run, "TopMetal1", "TopMetal2")
y_chd = CPB.y("CHD")
box("Metal5", xk + 2.0, y_chd - 0.5, xk + 3.0, yk)
via(xk + 2.5, y_chd, "Metal3", "Metal5", 2)
CPB.touch("CHD", xk + 2.5)
# bottom plates: a Metal5 tab on the west down to VSS's track under the NMOS row
y_vss = CNB.y("VSS")
y5 = row_y[3] + 4.0
box("Metal5", X_CAP - 9.5, y5, X_CAP - 0.6, y5 + 2.0)
box("Metal5", X_CAP - 9.5, min(y_vss, y5) - 0.5, X_CAP - 8.5, max(y_vss, y5 + 2.0) + 0.5)
via(X_CAP - 9.0, y_vss, "Metal3", "Metal5", 2)
CNB.touch("VSS", X_CAP - 9.0)

# trunks: CBT, PH and PHB beside their devices (TRI joins its tracks on the spine); every other net
# with tracks in more than one channel on a trunk over the logic when all its pins are there (short
# tracks for the bank's gate nets), else in a field over the long R5 pieces
channels = [C1, C2, CNB, CNT, CPB, CPT]
trunk("CBT", X_CAP - 19.0, CNB, CNT, CPT)
trunk("PH", X_CAP - 15.5, CNB, CPT)
trunk("PHB", X_CAP - 14.5, CNB, CPT)
x_field, x_local = X_ROW - 2.5, x_east + 0.35
for net in sorted({n for ch in channels for n in ch.nets} - {None, "TRI", "CBT", "PH", "PHB"}):
    held = [ch for ch in channels if net in ch.nets]
    xs = [x for ch in held for n, x, _ in ch.stubs if n == net] + [x for ch in held for x in ch.extra.get(net, [])]
    if len(held) > 1 and min(xs) > x_east:
        trunk(net, x_local, *held)
        x_local += 0.7
    elif len(held) > 1:
        trunk(net, x_field, *held)
        x_field -= 0.7

# ports: a label on the net's track, at its east end
ports = {"VDD": CPB, "VSS": CNB, "EN": CNB, "GATE": CNB, "FB": C2, "RANGE_Q": CNB, "PH": CNB,
         "PHB": CNB, "VL": CNT, "TRI": CNT, "IBFN": CPT, "IBFP": CNT, "IBCN": CPT, "IBCP": CNT}
ports.update({f"A{j}": C1 for j in range(4)})
ports.update({f"B{j}": C1 for j in range(8)})
east_ports(ports)
draw_channels(channels)

draw.write()
