# follower_n and follower_p: one drawing, the pair's kind chosen by the calling script
# (layout/follower_n.py, layout/follower_p.py); the NMOS row is below the PMOS row in both
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (Channel, act_width, box, draw_channels, east_ports, fail, mos, n_ties, p_ties,  # noqa: E402
                  pcell, place, trunk_field, via)
import draw  # noqa: E402

GAP = 0.9                                    # active to active in a row
PAIR = (8.0, 2.0, 2)                         # M1, M2: w, l, ng, drawn as ng units of one finger
LOAD = (4.0, 2.0)                            # M3, M4
BIAS = (2.0, 2.0)                            # MB one finger, MT two
CAP = 16.3                                   # XCC, OUT over VSS
CM_TRACKS = 6                                # room between the rows


def other(side):
    return "t" if side == "b" else "b"


def row(kind, x, y, units, inner, gates_inner, chans):
    """Units of one finger side by side: (w, l, outer net, inner net, gate). inner is the side that
    faces the other row; the gates sit on that side or on the outer one."""
    gside = inner if gates_inner else other(inner)
    for w, l, outer, inside, gate in units:
        bot, top = (outer, inside) if inner == "t" else (inside, outer)
        cols = {"b": 0.15, "t": 0.15 + l + 0.38, "g": 0.75 if gside == "b" else 0.35}
        mos(kind, w, l, 1, x, y, bot, top, gate, gside, cols, dict(chans, g=chans[gside]))
        x += act_width(l, 1) + GAP
    return x


def merge_close(ch):
    """Two stubs of a net less than a via apart (one from each row) share the first one's via: the
    second reaches the track and joins it on Metal2."""
    kept = []
    for net, x, y in sorted(ch.stubs, key=lambda s: s[1]):
        near = [k for k in kept if k[0] == net and abs(k[1] - x) < 0.6]
        if not near:
            kept.append((net, x, y))
            continue
        yt = ch.y(net)
        for other_net, x2, y2 in kept:
            lo, hi = sorted((y, yt))
            lo2, hi2 = sorted((y2, ch.y(other_net)))
            if other_net != net and abs(x2 - x) < 0.59 and lo2 < hi + 0.5 and lo < hi2 + 0.5:
                fail(f"{ch.name}: stubs of {net} and {other_net} meet at x {x:.2f}")
        box("Metal2", x - 0.15, min(y, yt), x + 0.15, max(y, yt))
        box("Metal2", min(x, near[0][1]) - 0.15, yt - 0.15, max(x, near[0][1]) + 0.15, yt + 0.15)
    ch.stubs = kept


def follower(name, pair_kind):
    draw.start(name)
    rail_pair, rail_load = ("VSS", "VDD") if pair_kind == "n" else ("VDD", "VSS")
    wp, lp, ngp = PAIR
    m1 = (wp / ngp, lp, "tail", "nd", "IN")
    m2 = (wp / ngp, lp, "tail", "OUT", "OUT")
    mt = (BIAS[0], BIAS[1], "tail", rail_pair, "IB")
    mb = (BIAS[0], BIAS[1], "IB", rail_pair, "IB")
    dp = (wp / ngp, lp, rail_pair, rail_pair, rail_pair)
    db = (BIAS[0], BIAS[1], rail_pair, rail_pair, rail_pair)
    # pair ABBA between dummies; MB between MT's two fingers, a dummy at the far end
    pair_units = [dp, m1, m2, m2, m1, dp, mt, mb, mt, db]
    m3 = (LOAD[0], LOAD[1], rail_load, "nd", "nd")
    m4 = (LOAD[0], LOAD[1], rail_load, "OUT", "nd")
    dl = (LOAD[0], LOAD[1], rail_load, rail_load, rail_load)
    load_units = [dl, m3, m4, dl]

    x0 = 3.0
    yn = 6.0
    hn = max(u[0] for u in (pair_units if pair_kind == "n" else load_units))
    hp = max(u[0] for u in (load_units if pair_kind == "n" else pair_units))
    cnb = Channel("CN_bot", yn - 3.5, -0.6, ["VSS"])
    cm = Channel("CM", yn + hn + 2.2, 0.6)
    yp = cm.y0 + 0.6 * (CM_TRACKS - 1) + 2.1
    yntap = yp + hp + 1.9
    cpt = Channel("CP_top", yntap + 2.4, 0.6, ["VDD"])
    nch = {"b": cnb, "t": cm}
    pch = {"b": cm, "t": cpt}

    # NMOS row, inner side up; PMOS row, inner side down
    if pair_kind == "n":
        xn = row("n", x0, yn, pair_units, "t", False, nch)
        xp = row("p", x0, yp, load_units, "b", True, pch)
    else:
        xn = row("n", x0, yn, load_units, "t", True, nch)
        xp = row("p", x0, yp, pair_units, "b", False, pch)
    xn, xp = xn - GAP, xp - GAP

    # each row's tap, well and implant as long as the row
    n_ties(x0, xn, yn, hn, cnb)
    p_ties(x0, xp, yp, yntap, cpt)
    if len(cm.nets) > CM_TRACKS:
        fail(f"{len(cm.nets)} tracks between the rows, room for {CM_TRACKS}")

    # XCC over the short row's end and the bias devices, clear of the pair, its plate centred on OUT's
    # track: a TopMetal1 tab west to OUT, the bottom plate (Metal5) down to VSS's track under the NMOS row
    xc = max(min(xn, xp) + 4.0, x0 + 6 * (act_width(lp, 1) + GAP) + 2.0)
    y_out = cm.y("OUT")
    yc = y_out - CAP / 2
    place(pcell("cmim", w=f"{CAP}u", l=f"{CAP}u"), xc, yc)
    box("TopMetal1", xc - 2.8, y_out - 1.0, xc + 1.0, y_out + 1.0)
    via(xc - 2.0, y_out, "Metal3", "TopMetal1")
    box("Metal4", xc - 2.3, y_out - 0.2, xc - 1.7, y_out + 0.2)      # one via on a track: Metal4's area
    cm.touch("OUT", xc - 2.0)
    y_vss = cnb.y("VSS")
    box("Metal5", xc + 1.0, min(y_vss - 0.5, yc), xc + 3.0, yc)
    via(xc + 2.0, y_vss, "Metal3", "Metal5")
    box("Metal4", xc + 1.7, y_vss - 0.2, xc + 2.3, y_vss + 0.2)
    cnb.touch("VSS", xc + 2.0)

    # nets in more than one channel on trunks west of the rows
    channels = [cnb, cm, cpt]
    trunk_field(channels, x0 - 2.5, -0.7)

    ch_in = cnb if pair_kind == "n" else cpt
    east_ports({"VDD": cpt, "VSS": cnb, "IN": ch_in, "IB": ch_in, "OUT": cm})
    for ch in channels:
        merge_close(ch)
    draw_channels(channels)
    draw.write()
