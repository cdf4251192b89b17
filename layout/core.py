# core: MNF, R5 trim string and tap switches, LV-cascode mirrors, steered pairs, dumps, C0 and the bank.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -t -r layout/core.py
# Writes build/gds/core.gds. Units are um; devices are the kit's PCells (library SG13_dev).
#
# Wiring: each row of devices drops Metal2 stubs from its Metal1 bars to Metal3 tracks in a channel
# beside the row (one track a net), and Metal4 trunks join a net's tracks between channels. The cap
# array is wired on Metal5 (bottom plates, VSS), TopMetal1 (top plates) and TopMetal2 (TRI and CBT lines).
import os
import pya

# mirrors' stack: (w per unit, l, units); a device of ng fingers is drawn as ng units of one finger
# so that the mirrors can be interleaved; LVS adds the parallel units back up
PMIR = {"MPM": 6, "MPU": 6, "MPN": 6, "MPB1": 2, "MPB2": 3}   # units of 6/2, cascodes 6/0.5 above
PUNIT_W, PUNIT_L, PCAS_L = 6.0, 2.0, 0.5
NMIR = {"MNM": 2, "MND": 2, "MNB2": 1}                          # units of 7/2, cascodes 7/0.5 above
NUNIT_W, NUNIT_L, NCAS_L = 7.0, 2.0, 0.5
NB1_W = 4.2                                                     # MNB1 and MNB1C, one unit each
MPCB = (3.0, 2.0)                                               # VCP diode
MNCB = (0.8, 2.0)                                               # VCN diode
RC_SEG = 10                                                     # RCP, RCN: 1200 um in 10 pieces of 120 um
RD_SEG = 6                                                      # RDP, RDN: 645.29 um in 6 pieces

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("core")

L = {name: ly.layer(*ld) for name, ld in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "TopMetal2": (134, 0), "TopVia1": (125, 0), "NWell": (31, 0), "pSD": (14, 0),
    "ThickGateOx": (44, 0), "M3text": (30, 25), "TM2text": (134, 25), "M5text": (67, 25)}.items()}

pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(name, "SG13_dev", {k: v if isinstance(v, int) else str(v)
                                                         for k, v in params.items()})
    return pcells[key]


def place(cell, x, y, rot=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rot, False, x, y)))


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(x, y, bottom, top_layer, n=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=n, vn_rows=n), x, y)


def um(v):
    return f"{v:.3f}u".replace(".000u", "u")


# ---------------------------------------------------------------- channels and trunks
class Channel:
    """Metal3 tracks, one a net, at y0 + step * i; Metal2 stubs from pins to them."""

    def __init__(self, name, y0, step, order=()):
        self.name, self.y0, self.step = name, y0, step
        self.nets = list(order)
        self.stubs = []
        self.extra = {}

    def y(self, net):
        if net not in self.nets:
            self.nets.append(net)
        return self.y0 + self.step * self.nets.index(net)

    def add(self, net, x, y):
        self.y(net)
        self.stubs.append((net, x, y))

    def touch(self, net, x):
        self.y(net)
        self.extra.setdefault(net, []).append(x)

    def draw(self):
        for net in self.nets:
            xs = [x for n, x, _ in self.stubs if n == net] + self.extra.get(net, [])
            yt = self.y(net)
            box("Metal3", min(xs) - 0.3, yt - 0.15, max(xs) + 0.3, yt + 0.15)
        for i, (net, x, y) in enumerate(self.stubs):
            yt = self.y(net)
            lo, hi = sorted((y, yt))
            for other, x2, y2 in self.stubs[i + 1:]:
                lo2, hi2 = sorted((y2, self.y(other)))
                if abs(x2 - x) < 0.59 and lo2 < hi + 0.5 and lo < hi2 + 0.5 and other != net:
                    raise RuntimeError(f"{self.name}: stubs of {net} and {other} meet at x {x}")
            box("Metal2", x - 0.15, lo, x + 0.15, hi)
            via(x, yt, "Metal2", "Metal3")


trunks = []


def trunk(net, x, *channels):
    ys = [ch.y(net) for ch in channels]
    for ch in channels:
        ch.touch(net, x)
    for n2, x2, lo2, hi2 in trunks:
        if abs(x2 - x) < 0.59 and lo2 < max(ys) + 0.5 and min(ys) < hi2 + 0.5:
            raise RuntimeError(f"trunks of {net} and {n2} meet at x {x}")
    trunks.append((net, x, min(ys), max(ys)))
    box("Metal4", x - 0.15, min(ys), x + 0.15, max(ys))
    for y in ys:
        via(x, y, "Metal3", "Metal4")


def port(net, ch, x):
    ch.touch(net, x)
    top.shapes(L["M3text"]).insert(pya.DText(net, x, ch.y(net)))


# ---------------------------------------------------------------- devices
def mos(kind, w, l, ng, x, y, bot, top_net, gate, gside, cols, chans):
    """MOS at active lower-left (x, y): even fingers' strips join a bar below, odd ones a bar above,
    the gates a poly bar on side gside; cols gives each pin's stub x (from x), chans its channel."""
    place(pcell("nmosHV" if kind == "n" else "pmosHV", w=um(w), l=um(l), ng=ng), x, y)
    wf = w / ng
    pitch = l + 0.38
    strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
    ybot, ytop = (y - 0.55, y - 0.25), (y + wf + 0.25, y + wf + 0.55)
    pins = {}
    for side, net, bar in (("b", bot, ybot), ("t", top_net, ytop)):
        own = strips[0::2] if side == "b" else strips[1::2]
        xs = own + ([x + cols[side]] if cols.get(side) is not None else [])
        box("Metal1", min(xs) - 0.15, bar[0], max(xs) + 0.15, bar[1])
        for s in own:
            box("Metal1", s - 0.08, bar[0] if side == "b" else y + wf, s + 0.08, y if side == "b" else bar[1])
        if cols.get(side) is not None:
            pins[side] = (net, x + cols[side], (bar[0] + bar[1]) / 2)
    # gate: fingers extended to a poly bar, one contact, a Metal1 pad
    xg = x + cols["g"]
    g0 = [x + 0.34 + k * pitch for k in range(ng)]
    if gside == "t":
        ya, yb = y + wf + 0.18, y + wf + 0.85
        yc = yb + 0.2
        pb = (yb, yb + 0.4)
    else:
        ya, yb = y - 0.18, y - 0.85
        yc = yb - 0.2
        pb = (yb - 0.4, yb)
    for gx in g0:
        box("GatPoly", gx, ya, gx + l, yb)
    box("GatPoly", min(g0[0], xg - 0.2), pb[0], max(g0[-1] + l, xg + 0.2), pb[1])
    box("Cont", xg - 0.08, yc - 0.08, xg + 0.08, yc + 0.08)
    box("Metal1", xg - 0.25, yc - 0.15, xg + 0.25, yc + 0.15)
    pins["g"] = (gate, xg, yc)
    for side, (net, px, py) in pins.items():
        via(px, py, "Metal1", "Metal2")
        if chans.get(side) is not None:
            chans[side].add(net, px, py)
    return pins


def act_width(l, ng):
    return ng * (l + 0.38) + 0.3


def rppd(x, y, w, l):
    place(pcell("rppd", w=um(w), l=um(l), b=0), x, y)


def ptap_row(x1, x2, y):
    """Substrate tie strip 1 um tall from x1 to x2, bottom at y (Metal1 from y + 0.08)."""
    place(pcell("ptap1", w="1u", l=um(x2 - x1)), x2, y, 90)


def ntap_row(x1, x2, y):
    place(pcell("ntap1", w="1u", l=um(x2 - x1)), x2, y, 90)


# ================================================================ R5 run and tap switches
PITCH_R = 3.0
YB_SW = 12.2                                # MSB active bottom
YA_SW = YB_SW + 10.0 + 0.8                  # MSA active bottom, its X bar on MSB's
YA_TIE = YA_SW + 10 + 1.6                   # tie row above the switches
YR = 38.5                                   # bottom of every resistor body
X_R5 = 64.0                                 # left edge of the R5 run's first (dummy) bar
RF_L = 129.44
RS_L = [22.22, 21.91, 21.60, 21.29, 20.99, 20.69, 20.40, 20.11, 19.82, 19.54, 19.26, 18.99, 18.72,
        18.46, 18.19, 17.94, 17.68, 17.43, 17.18, 16.94, 16.70, 16.46, 16.22, 15.99, 15.77, 15.54,
        15.32, 15.10, 14.89, 14.67, 14.46]   # RS0 .. RS30
run = [("dummy", RF_L)] + [(f"RF{i}", RF_L) for i in range(8)] + \
      [(f"RS{k}", RS_L[k]) for k in range(30, -1, -1)] + [("dummy", RS_L[0])]
nodes = ["FB"] + [f"RF{i}" for i in range(7)] + [f"T{k}" for k in range(31, -1, -1)]

C1 = Channel("C1", 8.0, -0.6, ["VSS", "A0", "A1", "A2", "A3", "B0", "B1", "B2", "B3", "B4", "B5", "B6", "B7"])
C2 = Channel("C2", 36.9, -0.6)


def head_y(p, end):
    """Metal1 head centre of run bar p at its bottom ('b') or top ('t')."""
    return YR - 0.28 if end == "b" else YR + run[p][1] + 0.28


for p, (name, l) in enumerate(run):
    rppd(X_R5 + p * PITCH_R, YR, 2.0, l)
# series junctions: node i + 1 joins bars i and i + 1 (p = i + 1 in the run), at the top for even i
junction = {}
for i in range(len(nodes) - 2):
    pa, pb = i + 1, i + 2
    end = "t" if i % 2 == 0 else "b"
    xa, xb = X_R5 + pa * PITCH_R, X_R5 + pb * PITCH_R
    ya, yb = head_y(pa, end), head_y(pb, end)
    yhi = max(ya, yb) if end == "t" else ya
    box("Metal1", xa + 0.02, yhi - 0.15, xb + 1.98, yhi + 0.15)
    if end == "t":
        low = pa if ya < yb else pb
        xl = X_R5 + low * PITCH_R
        box("Metal1", xl + 0.02, min(ya, yb) - 0.15, xl + 1.98, yhi + 0.15)
    junction[nodes[i + 1]] = (xb - 0.5, yhi)
# run ends: FB below bar 1, T0 above the last real bar
xfb = X_R5 + 1 * PITCH_R + 1.0
junction["FB"] = (xfb, head_y(1, "b"))
plast = len(run) - 2
junction["T0"] = (X_R5 + (plast + 1) * PITCH_R - 0.5, head_y(plast, "t"))
box("Metal1", X_R5 + plast * PITCH_R + 0.02, head_y(plast, "t") - 0.15, junction["T0"][0] + 0.3,
    head_y(plast, "t") + 0.15)
# dummies: both heads to VSS (a shorted dummy), joined by Metal2 over the bar
for p in (0, len(run) - 1):
    xd = X_R5 + p * PITCH_R + 1.0
    yb, yt = head_y(p, "b"), head_y(p, "t")
    via(xd, yb, "Metal1", "Metal2")
    via(xd, yt, "Metal1", "Metal2")
    box("Metal2", xd - 0.15, yb, xd + 0.15, yt)
    if p == 0:
        C2.add("VSS", xd, yb)
    else:
        box("Metal2", xd - 0.15, YA_TIE + 0.5, xd + 0.15, yb)   # down to the top tie row of the switches
        via(xd, YA_TIE + 0.5, "Metal1", "Metal2")
via(*junction["FB"], "Metal1", "Metal2")
C2.add("FB", *junction["FB"])

# tap switches: column k under tap T_k; MSA (T_k, A, X_k) above MSB (X_k, B, VSS), the X bar shared
for k in range(32):
    xk = junction[f"T{k}"][0]
    ox = xk - 0.98                             # active 1.96 wide, centre strip at xk
    mos("n", 20.0, 0.45, 2, ox, YB_SW, "VSS", f"X{k}", f"B{k % 8}", "b",
        {"g": 0.98 - 0.6}, {"g": C1})
    mos("n", 20.0, 0.45, 2, ox, YA_SW, f"X{k}", f"T{k}", f"A{k // 8}", "t",
        {"t": 0.98, "g": 0.98 + 0.6}, {"g": C1})
    # T_k from its junction down to MSA's top bar
    xt, yt = junction[f"T{k}"]
    via(xt, yt, "Metal1", "Metal2")
    box("Metal2", xt - 0.15, YA_SW + 10.4, xt + 0.15, yt)
    # the VSS bar to the tie row below, between columns
    box("Metal1", xk + 1.25, 9.5, xk + 1.55, YB_SW - 0.25)
x_sw0, x_sw1 = junction["T31"][0] - 1.6, X_R5 + len(run) * PITCH_R
box("Metal1", x_sw0, YB_SW - 0.55, x_sw1, YB_SW - 0.25)      # the VSS bar, all columns
ptap_row(x_sw0, x_sw1, 9.4)
ptap_row(x_sw0, x_sw1, YA_TIE)
# top tie row to VSS: Metal1 down the left end
box("Metal1", x_sw0, 9.5, x_sw0 + 0.4, YA_SW + 10 + 2.5)
box("ThickGateOx", x_sw0 - 0.5, 9.0, x_sw1 + 0.5, YA_TIE + 1.4)
C1.touch("VSS", x_sw0 + 0.2)
via(x_sw0 + 0.2, 9.9, "Metal1", "Metal2")
box("Metal2", x_sw0 + 0.05, C1.y("VSS"), x_sw0 + 0.35, 9.9)
via(x_sw0 + 0.2, C1.y("VSS"), "Metal2", "Metal3")

# ================================================================ bias and dump resistors
# series strings of equal pieces, both ends at the bottom (an even count of pieces)


def string(x0, pitch, w, l, n, first, last, l_last=None):
    for p in range(n):
        rppd(x0 + p * pitch, YR, w, l_last if p == n - 1 and l_last else l)
    for p in range(n - 1):
        y = YR + l + 0.28 if p % 2 == 0 else YR - 0.28
        box("Metal1", x0 + p * pitch + 0.02, y - 0.15, x0 + (p + 1) * pitch + w - 0.02, y + 0.15)
    for net, p in ((first, 0), (last, n - 1)):
        xe = x0 + p * pitch + w / 2
        via(xe, YR - 0.28, "Metal1", "Metal2")
        C2.add(net, xe, YR - 0.28)


RC_L = 1200.0 / RC_SEG
RD_L = 107.55                                  # five of 107.55 and one of 107.54: 645.29 um
X_RD = X_R5 - 1.0 - 2 * RD_SEG * PITCH_R
X_RC = X_RD - 3.0 - 2 * RC_SEG * 1.6
string(X_RC, 1.6, 0.5, RC_L, RC_SEG, "VCP", "RB1")
string(X_RC + RC_SEG * 1.6, 1.6, 0.5, RC_L, RC_SEG, "RB2", "VCN")
string(X_RD, PITCH_R, 2.0, RD_L, RD_SEG, "DP", "VSS", 107.54)
string(X_RD + RD_SEG * PITCH_R, PITCH_R, 2.0, RD_L, RD_SEG, "VDD", "DN", 107.54)

# ================================================================ mirrors and small devices
# two rows, NMOS below PMOS, each with a channel below and one above
Y_N = 74.5
Y_P = 116.5
CNB = Channel("CN_bot", Y_N - 3.5, -0.6)
CNT = Channel("CN_top", Y_N + 17.0, 0.6)
CPB = Channel("CP_bot", Y_P - 2.1, -0.6)
CPT = Channel("CP_top", Y_P + 17.1, 0.6)
X_ROW = X_R5 + 9 * PITCH_R + 4.0


def stack(kind, x, y, w, lm, lc, src, gate, mid, drain, cgate, chb, cht):
    """Mirror unit (l = lm) with its cascode (l = lc) above it, the mid node's bar shared."""
    aw = act_width(lm, 1)
    mos(kind, w, lm, 1, x, y, src, mid, gate, "b", {"b": 0.15, "g": 1.35}, {"b": chb, "g": chb})
    mos(kind, w, lc, 1, x, y + w + 0.8, mid, drain, cgate, "t", {"b": 2.45, "t": 1.03, "g": 1.75},
        {"b": cht, "t": cht, "g": cht})
    box("Metal1", x, y + w + 0.25, x + aw, y + w + 0.55)
    return aw


def single(kind, x, y, w, l, ng, bot, top_net, gate, gside, chb, cht):
    cols = {"b": 0.15, "t": 0.15 + (l + 0.38), "g": 0.75 if gside == "b" else 0.35}
    if gside == "t" and ng == 1:
        cols["t"] = 0.98 + (l - 0.45)
    mos(kind, w, l, ng, x, y, bot, top_net, gate, gside, cols,
        {"b": chb, "t": cht, "g": chb if gside == "b" else cht})
    return act_width(l, ng)


# NMOS: mirror units common-centroid with dummies (ramp pair MND against MNM as ABBA), then the rest
nseq = ["dum", "MNB2", "MNM", "MND", "MND", "MNM", "MNB1", "dum"]
nnets = {"MNM": ("NX0", "NG"), "MND": ("NX1", "NN"), "MNB1": ("NX3", "IBFP"), "MNB2": ("NX4", "IBCP"),
         "dum": ("VSS", "VSS")}
x = X_ROW
for name in nseq:
    mid, drain = nnets[name]
    g, cg = ("VSS", "VSS") if name == "dum" else ("NG", "VCN")
    w = NB1_W if name == "MNB1" else NUNIT_W
    x += stack("n", x, Y_N, w, NUNIT_L, NCAS_L, "VSS", g, mid, drain, cg, CNB, CNT) + 0.9
x += 1.0
nsingles = [  # name, w, l, ng, bottom bar, top bar, gate, gate side
    ("MNCB", MNCB[0], MNCB[1], 1, "VSS", "VCN", "VCN", "t"),
    ("MNF", 40.0, 1.0, 4, "FB", "PG", "GATE", "b"),
    ("MENP", 2.0, 0.45, 1, "VSS", "RB1", "EN", "b"),
    ("MEIn", 1.0, 0.45, 1, "VSS", "ENB", "EN", "b"),
    ("MH", 2.0, 0.45, 1, "VSS", "TRI", "ENB", "b"),
    ("MNS", 2.0, 0.45, 1, "NN", "TRI", "PHB", "b"),
    ("MNA", 2.0, 0.45, 1, "NN", "DN", "PH", "b"),
    ("MBTn", 20.0, 0.45, 4, "CBT", "TRI", "CON", "b"),
    ("MBHn", 4.0, 0.45, 1, "CBT", "VL", "CHD", "b"),
    ("MRQIn", 1.0, 0.45, 1, "VSS", "RQB", "RANGE_Q", "b"),
    ("MC1n1", 1.0, 0.45, 1, "VSS", "CON", "RANGE_Q", "b"),
    ("MC1n2", 1.0, 0.45, 1, "VSS", "CON", "CHD", "b"),
    ("MC2n1", 1.0, 0.45, 1, "VSS", "CHD", "RQB", "b"),
    ("MC2n2", 1.0, 0.45, 1, "VSS", "CHD", "CON", "b"),
    ("MCONIn", 1.0, 0.45, 1, "VSS", "CONB", "CON", "b"),
    ("MCHDIn", 1.0, 0.45, 1, "VSS", "CHDB", "CHD", "b"),
]
for name, w, l, ng, b, t, g, gs in nsingles:
    x += single("n", x, Y_N, w, l, ng, b, t, g, gs, CNB, CNT) + 1.4
x_nend = x
ptap_row(X_ROW - 1.5, x_nend + 1.0, Y_N - 2.5)
box("ThickGateOx", X_ROW - 2.0, Y_N - 3.0, x_nend + 1.5, Y_N + 16.6)
via(X_ROW - 1.0, Y_N - 2.0, "Metal1", "Metal2")
CNB.add("VSS", X_ROW - 1.0, Y_N - 2.0)

# PMOS: mirror units common-centroid with dummies, MPU and MPM interleaved, then the rest
half = ["MPN", "MPM", "MPU", "MPB2", "MPN", "MPU", "MPM", "MPB1", "MPM", "MPU", "MPN"]
pseq = ["dum", "dum"] + half + ["MPB2"] + half[::-1] + ["dum", "dum"]
assert all(pseq.count(k) == v for k, v in PMIR.items())
pnets = {"MPM": ("PX0", "PG"), "MPU": ("PX1", "NP"), "MPN": ("PX2", "NG"), "MPB1": ("PX3", "IBFN"),
         "MPB2": ("PX4", "IBCN"), "dum": ("VDD", "VDD")}
x = X_ROW
for name in pseq:
    mid, drain = pnets[name]
    g, cg = ("VDD", "VDD") if name == "dum" else ("PG", "VCP")
    x += stack("p", x, Y_P, PUNIT_W, PUNIT_L, PCAS_L, "VDD", g, mid, drain, cg, CPB, CPT) + 0.9
x += 1.0
psingles = [
    ("MPCB", MPCB[0], MPCB[1], 1, "VDD", "VCP", "VCP", "t"),
    ("MENN", 2.0, 0.45, 1, "VDD", "RB2", "ENB", "b"),
    ("MEIp", 2.0, 0.45, 1, "VDD", "ENB", "EN", "b"),
    ("MPS", 2.0, 0.45, 1, "TRI", "NP", "PHB", "t"),
    ("MPA", 2.0, 0.45, 1, "DP", "NP", "PH", "t"),
    ("MBTp", 40.0, 0.45, 8, "TRI", "CBT", "CONB", "b"),
    ("MBHp", 8.0, 0.45, 2, "VL", "CBT", "CHDB", "b"),
    ("MRQIp", 2.0, 0.45, 1, "VDD", "RQB", "RANGE_Q", "b"),
    ("MC1p1", 4.0, 0.45, 1, "VDD", "C1a", "RANGE_Q", "b"),
    ("MC1p2", 4.0, 0.45, 1, "C1a", "CON", "CHD", "b"),
    ("MC2p1", 4.0, 0.45, 1, "VDD", "C2a", "RQB", "b"),
    ("MC2p2", 4.0, 0.45, 1, "C2a", "CHD", "CON", "b"),
    ("MCONIp", 2.0, 0.45, 1, "VDD", "CONB", "CON", "b"),
    ("MCHDIp", 2.0, 0.45, 1, "VDD", "CHDB", "CHD", "b"),
]
for name, w, l, ng, b, t, g, gs in psingles:
    x += single("p", x, Y_P, w, l, ng, b, t, g, gs, CPB, CPT) + 1.4
x_pend = x
Y_NTAP = Y_P + 2 * PUNIT_W + 0.8 + 1.9
ntap_row(X_ROW - 1.5, x_pend + 1.0, Y_NTAP)
box("NWell", X_ROW - 2.5, Y_P - 1.8, x_pend + 2.0, Y_NTAP + 1.9)
box("pSD", X_ROW - 1.0, Y_P - 1.4, x_pend + 0.5, Y_NTAP - 0.6)
box("ThickGateOx", X_ROW - 2.5, Y_P - 1.8, x_pend + 2.0, Y_NTAP + 1.9)
via(X_ROW - 1.0, Y_NTAP + 0.5, "Metal1", "Metal2")
CPT.add("VDD", X_ROW - 1.0, Y_NTAP + 0.5)

# ================================================================ C0 and the bank: one cmim array
# 7 x 11 units in a checkerboard (CB on the 39 cells of even parity, the centre among them; C0 on the
# 38 others), point-symmetric about the centre, inside a ring of dummy units tied to VSS. Top plates
# reach their TopMetal2 line through a TopMetal1 tab into the gap above or below the row: the gaps
# hold TRI and CBT lines in turn, so no line of one net runs over a plate of the other.
UX, UY = 14.0, 15.6                         # unit pitch; the row gap takes a line and two tabs
X_CAP = max(x_nend, x_pend) + 20.0
Y_CAP = 10.0
NCOL, NROW = 13, 9
unit = pcell("cmim", w="10u", l="10u")


def ucell(i, j):
    if i in (0, NCOL - 1) or j in (0, NROW - 1):
        return "dummy"
    return "CBT" if (i + j) % 2 == 0 else "TRI"


def gap_net(k):
    """Net of the line in the gap above row k."""
    return "TRI" if k % 2 == 0 else "CBT"


def gap_y(k):
    return Y_CAP + UY * k + 5.0 + UY / 2


lines = {k: [] for k in range(NROW - 1)}
for i in range(NCOL):
    for j in range(NROW):
        ux, uy = X_CAP + UX * i, Y_CAP + UY * j
        place(unit, ux, uy)
        if i < NCOL - 1:
            box("Metal5", ux + 10.6, uy + 4.0, ux + UX - 0.6, uy + 6.0)
        if j < NROW - 1:
            box("Metal5", ux + 1.0, uy + 10.6, ux + 3.0, uy + UY - 0.6)
        net = ucell(i, j)
        if net == "dummy":
            if i < NCOL - 1 and ucell(i + 1, j) == "dummy" and j in (0, NROW - 1):
                box("TopMetal1", ux + 10.0, uy + 3.5, ux + UX, uy + 6.5)
            if j < NROW - 1 and i in (0, NCOL - 1):
                box("TopMetal1", ux + 3.5, uy + 10.0, ux + 6.5, uy + UY)
            continue
        k = j if gap_net(j) == net else j - 1          # the gap above, or the one below
        yc = gap_y(k)
        if k == j:
            box("TopMetal1", ux + 3.5, uy + 10.0, ux + 6.5, yc + 0.95)
        else:
            box("TopMetal1", ux + 3.5, yc - 0.95, ux + 6.5, uy)
        via(ux + 5.0, yc, "TopMetal1", "TopMetal2")
        lines[k].append(ux + 5.0)
# the ring's top plates to the bottom plates (VSS), on the bridges at the four corners
for ux, uy in ((X_CAP, Y_CAP), (X_CAP + UX * (NCOL - 2), Y_CAP), (X_CAP, Y_CAP + UY * (NROW - 1)),
               (X_CAP + UX * (NCOL - 2), Y_CAP + UY * (NROW - 1))):
    box("TopVia1", ux + 11.0 - 0.21, uy + 5.0 - 0.21, ux + 11.0 + 0.21, uy + 5.0 + 0.21)
# TRI lines to a spine on the west, CBT lines to a spine on the east
xw = X_CAP - 6.0
xe = X_CAP + UX * NCOL + 1.0
for k, xs in lines.items():
    yc = gap_y(k)
    if gap_net(k) == "TRI":
        box("TopMetal2", xw, yc - 1.0, max(xs) + 1.0, yc + 1.0)
    else:
        box("TopMetal2", min(xs) - 1.0, yc - 1.0, xe + 3.0, yc + 1.0)
y_tri = CNT.y("TRI")
box("TopMetal2", xw, gap_y(0) - 1.0, xw + 3.0, max(y_tri + 1.0, gap_y(NROW - 3) + 1.0))
via(xw + 1.5, y_tri, "Metal3", "TopMetal2", 2)
CNT.touch("TRI", xw + 1.5)
# CBT: the east spine up past the array, back west above it, then down on Metal4 to its track
y_run = Y_CAP + UY * (NROW - 1) + 10.0 + 3.0
y_cbt = CPT.y("CBT")
box("TopMetal2", xe, gap_y(1) - 1.0, xe + 3.0, y_run + 1.0)
box("TopMetal2", X_CAP - 14.0, y_run - 1.0, xe + 3.0, y_run + 1.0)
via(X_CAP - 13.0, y_run, "Metal4", "TopMetal2", 2)
box("Metal4", X_CAP - 13.15, y_cbt, X_CAP - 12.85, y_run)
via(X_CAP - 13.0, y_cbt, "Metal3", "Metal4")
CPT.touch("CBT", X_CAP - 13.0)
# bottom plates: a Metal5 tab on the west to the VSS track below the NMOS row
y_vss = CNB.y("VSS")
y5 = Y_CAP + UY * 3 + 4.0
box("Metal5", X_CAP - 9.5, y5, X_CAP - 0.6, y5 + 2.0)
box("Metal5", X_CAP - 9.5, min(y_vss, y5) - 0.5, X_CAP - 8.5, max(y_vss, y5 + 2.0) + 0.5)
via(X_CAP - 9.0, y_vss, "Metal3", "Metal5", 2)
CNB.touch("VSS", X_CAP - 9.0)

# ================================================================ trunks and ports
# TRI and CBT join their tracks beside the steered pairs and bank switches; every other net that has
# tracks in more than one channel gets a trunk in a field over the long R5 pieces
channels = [C1, C2, CNB, CNT, CPB, CPT]
trunk("TRI", X_CAP - 18.0, CNT, CPB)
trunk("CBT", X_CAP - 19.0, CNB, CNT, CPT)
x_field = X_ROW - 2.5
for net in sorted({n for ch in channels for n in ch.nets}):
    if net in ("TRI", "CBT"):
        continue
    held = [ch for ch in channels if net in ch.nets]
    if len(held) > 1:
        trunk(net, x_field, *held)
        x_field -= 0.7
ports = {"VDD": CPB, "VSS": CNB, "EN": CNB, "GATE": CNB, "FB": C2, "RANGE_Q": CNB, "PH": CNB,
         "PHB": CNB, "VL": CNT, "TRI": CNT, "IBFN": CPT, "IBFP": CNT, "IBCN": CPT, "IBCP": CNT}
for net, ch in ports.items():
    xs = [x for n, x, _ in ch.stubs if n == net] + ch.extra.get(net, [])
    port(net, ch, max(xs))
for j in range(4):
    port(f"A{j}", C1, x_sw0 + 2 + 2 * j)
for j in range(8):
    port(f"B{j}", C1, x_sw0 + 12 + 2 * j)
spans = sorted((min(ch.y0, ch.y(ch.nets[-1])), max(ch.y0, ch.y(ch.nets[-1])), ch.name) for ch in channels)
for (lo, hi, name), (lo2, hi2, name2) in zip(spans, spans[1:]):
    if lo2 < hi + 0.6:
        raise RuntimeError(f"channels {name} and {name2} overlap")
for ch in channels:
    ch.draw()

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/core.gds")
