"""Drawing primitives the layout scripts share: the kit's PCells (library SG13_dev), boxes, vias, Metal3
channels with Metal2 stubs, Metal4 trunks, MOS with their bars and gate contacts, rows of MOS and their
tie strips.

    import draw
    draw.start("cell")      # a new layout with one top cell, which the functions below draw into
    ...
    draw.write()            # build/gds/cell.gds

A script runs as `klayout -zz -t -r layout/CELL.py` with KLAYOUT_PATH at the kit's klayout folder.
"""
import os
import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "TopMetal2": (134, 0), "TopVia1": (125, 0), "NWell": (31, 0), "pSD": (14, 0),
    "ThickGateOx": (44, 0), "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
    "Metal5.text": (67, 25), "TopMetal1.text": (126, 25)}
ly = top = None
L = {}
pcells = {}
trunks = []


def start(name):
    global ly, top
    ly = pya.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = ly.create_cell(name)
    L.clear()
    L.update({k: ly.layer(*ld) for k, ld in LAYERS.items()})
    pcells.clear()
    trunks.clear()
    return top


def write():
    os.makedirs("build/gds", exist_ok=True)
    ly.write(f"build/gds/{top.name}.gds")


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(name, "SG13_dev", {k: v if isinstance(v, int) else str(v)
                                                         for k, v in params.items()})
        if pcells[key] is None:
            fail(f"no PCell {name} {params}")
    return pcells[key]


def place(cell, x, y, rot=0, mirror=False):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rot, mirror, x, y)))


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(x, y, bottom, top_layer, n=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=n, vn_rows=n), x, y)


def label(net, layer, x, y):
    """A port: a text on the metal's text layer, in the top cell, over that metal."""
    top.shapes(L[layer + ".text"]).insert(pya.DText(net, x, y))


def um(v):
    return f"{v:.3f}u"


def fail(text):
    # SystemExit leaves klayout -zz with status 0 and no GDS error: raise instead
    raise RuntimeError(text)


# channels: Metal2 stubs from the pins to Metal3 tracks, one a net; Metal4 trunks between channels
class Channel:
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

    def span(self):
        return sorted((self.y0, self.y(self.nets[-1])))

    def draw(self):
        for net in filter(None, self.nets):
            xs = [x for n, x, _ in self.stubs if n == net] + self.extra.get(net, [])
            yt = self.y(net)
            box("Metal3", min(xs) - 0.3, yt - 0.15, max(xs) + 0.3, yt + 0.15)
        for i, (net, x, y) in enumerate(self.stubs):
            lo, hi = sorted((y, self.y(net)))
            for other, x2, y2 in self.stubs[i + 1:]:
                lo2, hi2 = sorted((y2, self.y(other)))
                if other != net and abs(x2 - x) < 0.59 and lo2 < hi + 0.5 and lo < hi2 + 0.5:
                    fail(f"{self.name}: stubs of {net} and {other} meet at x {x:.2f}")
            box("Metal2", x - 0.15, lo, x + 0.15, hi)
            via(x, self.y(net), "Metal2", "Metal3")


def trunk(net, x, *channels):
    ys = [ch.y(net) for ch in channels]
    for n2, x2, lo2, hi2 in trunks:
        if abs(x2 - x) < 0.59 and lo2 < max(ys) + 0.5 and min(ys) < hi2 + 0.5:
            fail(f"trunks of {net} and {n2} meet at x {x:.2f}")
    trunks.append((net, x, min(ys), max(ys)))
    box("Metal4", x - 0.15, min(ys), x + 0.15, max(ys))
    for ch, y in zip(channels, ys):
        ch.touch(net, x)
        via(x, y, "Metal3", "Metal4")


def trunk_field(channels, x, step, nets=None):
    """A trunk for each net in more than one channel, from x on, step apart, in the order of nets (all
    the channels' nets sorted if None)."""
    if nets is None:
        nets = sorted({n for ch in channels for n in ch.nets} - {None})
    for net in nets:
        held = [ch for ch in channels if net in ch.nets]
        if len(held) > 1:
            trunk(net, x, *held)
            x += step


def port(net, ch, x):
    ch.touch(net, x)
    label(net, "Metal3", x, ch.y(net))


def east_ports(table):
    """Each net's port on the track of its channel in table, at the track's east end."""
    for net, ch in table.items():
        xs = [x for n, x, _ in ch.stubs if n == net] + ch.extra.get(net, [])
        if not xs:
            fail(f"port {net} has no pin in {ch.name}")
        port(net, ch, max(xs))


def draw_channels(channels):
    """The channels' tracks, once no two channels come within 0.6 of each other."""
    spans = sorted(ch.span() + [ch.name] for ch in channels)
    for (lo, hi, name), (lo2, hi2, name2) in zip(spans, spans[1:]):
        if lo2 < hi + 0.6:
            fail(f"channels {name} and {name2} overlap")
    for ch in channels:
        ch.draw()


def act_width(l, ng):
    return ng * (l + 0.38) + 0.3


def mos(kind, w, l, ng, x, y, bot, top_net, gate, gside, cols, chans):
    """MOS with its active's lower left at (x, y). The even strips join a Metal1 bar below, the odd
    ones a bar above, the gates a poly bar on side gside ('b' or 't') with one contact; cols gives
    each pin's stub x from x, chans the channel that takes it."""
    place(pcell("nmosHV" if kind == "n" else "pmosHV", w=um(w), l=um(l), ng=ng), x, y)
    wf = w / ng
    pitch = l + 0.38
    strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
    pins = {}
    for side, net, (y1, y2) in (("b", bot, (y - 0.55, y - 0.25)), ("t", top_net, (y + wf + 0.25, y + wf + 0.55))):
        own = strips[0::2] if side == "b" else strips[1::2]
        xs = own + ([x + cols[side]] if side in cols else [])
        box("Metal1", min(xs) - 0.15, y1, max(xs) + 0.15, y2)
        for s in own:
            box("Metal1", s - 0.08, y1 if side == "b" else y + wf, s + 0.08, y if side == "b" else y2)
        if side in cols:
            pins[side] = (net, x + cols[side], (y1 + y2) / 2)
    xg = x + cols["g"]
    fingers = [x + 0.34 + k * pitch for k in range(ng)]
    if gside == "t":
        ya, yb, yc = y + wf + 0.18, y + wf + 0.85, y + wf + 1.05
    else:
        ya, yb, yc = y - 0.18, y - 0.85, y - 1.05
    for gx in fingers:
        box("GatPoly", gx, ya, gx + l, yb)
    box("GatPoly", min(fingers[0], xg - 0.2), yc - 0.2, max(fingers[-1] + l, xg + 0.2), yc + 0.2)
    box("Cont", xg - 0.08, yc - 0.08, xg + 0.08, yc + 0.08)
    box("Metal1", xg - 0.25, yc - 0.15, xg + 0.25, yc + 0.15)
    pins["g"] = (gate, xg, yc)
    for side, (net, px, py) in pins.items():
        via(px, py, "Metal1", "Metal2")
        if chans.get(side) is not None:
            chans[side].add(net, px, py)
    return pins


def device(kind, x, y, d, chb, cht):
    """A row's MOS d (name, w, l, ng, bottom bar, top bar, gate, gate side), its pins to the channel
    below (chb) or above (cht); returns its active's width."""
    _, w, l, ng, bot, top_net, gate, gside = d
    pitch = l + 0.38
    # a top gate's contact stays 0.62 from the odd strip's stub
    cols = {"b": 0.15, "t": 0.15 + pitch, "g": 0.75 if gside == "b" else min(0.35, pitch - 0.47)}
    mos(kind, w, l, ng, x, y, bot, top_net, gate, gside, cols,
        {"b": chb, "t": cht, "g": chb if gside == "b" else cht})
    return act_width(l, ng)


def row(kind, x, y, devices, gap, chb, cht):
    """Devices side by side from x, gap apart; returns the last one's east edge."""
    for d in devices:
        x += device(kind, x, y, d, chb, cht) + gap
    return x - gap


def rppd(x, y, w, l, b=0):
    place(pcell("rppd", w=um(w), l=um(l), b=b), x, y)


def ptap_row(x1, x2, y):
    """Substrate tie strip from x1 to x2, 1 um tall from y; its Metal1 from y + 0.08 to y + 0.92."""
    place(pcell("ptap1", w="1u", l=um(x2 - x1)), x2, y, 90)


def ntap_row(x1, x2, y):
    place(pcell("ntap1", w="1u", l=um(x2 - x1)), x2, y, 90)


def n_ties(x1, x2, y, h, ch):
    """An NMOS row from x1 to x2, its actives y to y + h: the tie strip under it, thick oxide over both,
    the tie's VSS stub to the channel ch below."""
    ptap_row(x1 - 1.5, x2 + 1.0, y - 2.5)
    box("ThickGateOx", x1 - 2.0, y - 3.0, x2 + 1.5, y + h + 1.8)
    via(x1 - 1.0, y - 2.0, "Metal1", "Metal2")
    ch.add("VSS", x1 - 1.0, y - 2.0)


def p_ties(x1, x2, y, y_ntap, ch):
    """A PMOS row from x1 to x2, its actives from y, its tie strip from y_ntap: well, implant and thick
    oxide over both, the tie's VDD stub to the channel ch above."""
    ntap_row(x1 - 1.5, x2 + 1.0, y_ntap)
    box("NWell", x1 - 2.5, y - 1.8, x2 + 2.0, y_ntap + 1.9)
    box("pSD", x1 - 1.0, y - 1.4, x2 + 0.5, y_ntap - 0.6)
    box("ThickGateOx", x1 - 2.5, y - 1.8, x2 + 2.0, y_ntap + 1.9)
    via(x1 - 1.0, y_ntap + 0.5, "Metal1", "Metal2")
    ch.add("VDD", x1 - 1.0, y_ntap + 0.5)
