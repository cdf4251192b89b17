# comp_n and comp_p: one drawing, the devices, channel orders and ports given by the calling script
# (layout/comp_n.py, layout/comp_p.py). The input pair's row holds the IB mirror, the pair and its
# singles; the other row the second stage (west), the load and its singles.
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Channel, act_width, draw_channels, east_ports, n_ties, p_ties, row, trunk  # noqa: E402
import draw  # noqa: E402

X0 = 3.0
Y_N = 6.0


def width(devices, gap):
    return sum(act_width(d[2], d[3]) + gap for d in devices) - gap


def local_trunks(channels):
    """A trunk for each net in more than one channel, at the middle of its pins, so that its tracks
    stay short."""
    used = []
    for net in sorted({n for ch in channels for n in ch.nets}):
        held = [ch for ch in channels if net in ch.nets]
        if len(held) > 1:
            xs = sorted(x for ch in held for n, x, _ in ch.stubs if n == net)
            x = xs[len(xs) // 2] + 0.35
            while any(abs(x - u) < 0.7 for u in used):
                x += 0.7
            used.append(x)
            trunk(net, x, *held)


def height(*groups):
    return max(d[1] / d[3] for g in groups for d in g)


def comp(name, pair_kind, pair_row, load_row, orders, room, ports):
    """pair_row: mirror, pair and singles; load_row: second stage, load and singles; orders: each
    channel's first tracks; room (a, b): CP_bot's first track a + b tracks over CN_top's; ports: each
    port's channel."""
    draw.start(name)
    load_kind = "p" if pair_kind == "n" else "n"
    rows = {pair_kind: pair_row, load_kind: load_row}
    h_n = height(*rows["n"])
    cnb = Channel("CN_bot", Y_N - 3.5, -0.6, orders["CN_bot"])
    cnt = Channel("CN_top", Y_N + h_n + 2.2, 0.6, orders["CN_top"])
    cpb = Channel("CP_bot", cnt.y0 + 0.6 * room[0] + 0.6 * room[1], -0.6, orders["CP_bot"])
    y_p = cpb.y0 + 2.1
    y_ntap = y_p + height(*rows["p"]) + 1.9
    cpt = Channel("CP_top", y_ntap + 2.4, 0.6, orders["CP_top"])
    places = {"n": (Y_N, cnb, cnt), "p": (y_p, cpb, cpt)}

    mirror, pair, singles = pair_row
    y, chb, cht = places[pair_kind]
    x = row(pair_kind, X0, y, mirror, 0.9, chb, cht) + 1.4
    x_pair = x
    x = row(pair_kind, x, y, pair, 0.9, chb, cht) + 1.4
    x_end = {pair_kind: row(pair_kind, x, y, singles, 1.4, chb, cht)}
    # the load on the input pair's axis, the second stage west of it
    west, load, singles = load_row
    x0 = {pair_kind: X0,
          load_kind: x_pair + (width(pair, 0.9) - width(load, 0.9)) / 2 - width(west, 1.4) - 1.4}
    y, chb, cht = places[load_kind]
    x = row(load_kind, x0[load_kind], y, west, 1.4, chb, cht) + 1.4
    x = row(load_kind, x, y, load, 0.9, chb, cht) + 1.4
    x_end[load_kind] = row(load_kind, x, y, singles, 1.4, chb, cht)

    n_ties(x0["n"], x_end["n"], Y_N, h_n, cnb)
    p_ties(x0["p"], x_end["p"], y_p, y_ntap, cpt)
    channels = [cnb, cnt, cpb, cpt]
    local_trunks(channels)
    by_name = {ch.name: ch for ch in channels}
    east_ports({net: by_name[ch] for net, ch in ports.items()})
    draw_channels(channels)
    draw.write()
