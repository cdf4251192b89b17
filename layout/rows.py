# latch, trim_dec, ls_up and ls_down: one drawing, the device tables in each cell's script. One NMOS row
# over its ptap strip, one PMOS row under its ntap strip, gates facing each other across the middle channel
import math
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Channel, act_width, box, label, mos, port, ptap_row, ntap_row, trunk  # noqa: E402
import draw  # noqa: E402

# a device's slot: the N row's middle stubs sit at 0.35 and 0.98 in it, the P row's at 1.6 and 2.2, so
# that stubs from the two rows never meet in the middle channel
SLOT = 2.5
P_SHIFT = 1.45
X0 = 0.0
Y_TAPN = 0.0
Y_N = Y_TAPN + 2.0
RAILS = ("VSS", "VDD", "VDDL")


class Packed(Channel):
    """A channel whose nets share tracks where their spans leave 1.2 um between them."""
    def pack(self):
        spans = {}
        for net, x, _ in self.stubs:
            spans.setdefault(net, []).append(x)
        for net, xs in self.extra.items():
            spans.setdefault(net, []).extend(xs)
        ends, self.track = [], {}
        for net in sorted(spans, key=lambda n: min(spans[n])):
            lo, hi = min(spans[net]), max(spans[net])
            k = next((k for k, e in enumerate(ends) if e + 1.2 < lo), len(ends))
            ends[k:k + 1] = [hi]
            self.track[net] = k
        self.count = len(ends)

    def y(self, net):
        if net not in self.nets:
            self.nets.append(net)
        return self.y0 + self.step * self.track[net] if hasattr(self, "track") else self.y0


def slots(d):
    return math.ceil((act_width(d[5], d[6]) + 0.5) / SLOT) if d else 1


class Rows:
    """A cell's two rows. A device: name, outer net (the bar away from the middle: a rail, strapped to its
    tap, or a stack node), inner net, gate, w, l, and ng if not 1. The N and P lists run side by side,
    pair by pair; None leaves a slot empty. well is the PMOS bulk net, bulk names the devices on another."""

    def __init__(self, cell, n, p, well="VDD", bulk=None):
        self.n = [d if d is None or len(d) == 7 else d + (1,) for d in n]
        self.p = [d if d is None or len(d) == 7 else d + (1,) for d in p]
        self.well, self.bulk = well, bulk or {}
        hn = max(d[4] / d[6] for d in self.n if d)
        self.hp = max(d[4] / d[6] for d in self.p if d)
        draw.start(cell)

        # slots: pair by pair, the wider of the two
        self.place_at, s = [], 0
        for dn, dp in zip(self.n, self.p):
            self.place_at.append(s)
            s += max(slots(dn), slots(dp))
        self.x_end = X0 + s * SLOT + P_SHIFT

        self.cnb = Packed("CN_bot", Y_TAPN - 1.0, -0.6)
        self.cm = Packed("CM", Y_N + hn + 2.1, 0.6)
        self.cpt = Packed("CP_top", 0.0, 0.6)
        self.chans = [self.cnb, self.cm, self.cpt]

        # pass 1: the pins' x into the channels, for the trunks and the tracks
        for kind, w, l, ng, x, y, bot, top_net, gate, gside, cols, chs in self.devices(0.0):
            for side, net in (("b", bot), ("t", top_net), ("g", gate)):
                if side in cols:
                    chs[side].add(net, x + cols[side], 0.0)

    def devices(self, y_p):
        """Each device's mos() arguments; a rail on the outer bar gets no pin, but a strap to its tap."""
        devices = []
        for d, k in zip(self.n, self.place_at):
            if d:
                name, outer, inner, gate, w, l, ng = d
                cols, chs = {"t": 0.98, "g": 0.35}, {"t": self.cm, "g": self.cm}
                if outer not in RAILS:
                    cols["b"], chs["b"] = 0.15, self.cnb
                devices.append(("n", w, l, ng, X0 + k * SLOT, Y_N, outer, inner, gate, "t", cols, chs))
        for d, k in zip(self.p, self.place_at):
            if d:
                name, outer, inner, gate, w, l, ng = d
                cols, chs = {"b": 0.15, "g": 0.75}, {"b": self.cm, "g": self.cm}
                if outer not in RAILS:
                    cols["t"], chs["t"] = 0.15 + l + 0.38, self.cpt
                devices.append(("p", w, l, ng, X0 + k * SLOT + P_SHIFT, y_p, inner, outer, gate, "b", cols, chs))
        return devices

    def port_at(self, net):
        """A port's channel and x: the east end of its first channel's stubs."""
        ch = next(ch for ch in self.chans if any(n == net for n, _, _ in ch.stubs))
        return ch, max(x for n, x, _ in ch.stubs if n == net)

    def draw(self, ports, well_west=None):
        """Tracks, devices, taps and wells. What the cell touches on a channel before this takes a track
        there; well_west runs the main well's ntap strip on west to it."""
        self.ports = ports
        well_span = (self.x_end if well_west is None else well_west, self.x_end)

        # trunks: a net in more than one channel, on Metal4 near its pins, 0.7 um apart
        self.trunk_x, taken = {}, []
        for net in sorted({n for ch in self.chans for n, _, _ in ch.stubs}):
            held = [ch for ch in self.chans if net in ch.nets]
            if len(held) < 2:
                continue
            xs = sorted(x for ch in held for n, x, _ in ch.stubs if n == net)
            x0 = round(xs[len(xs) // 2] / 0.7) * 0.7
            x = next(x0 + 0.7 * d for k in range(200) for d in (k, -k)
                     if all(abs(x0 + 0.7 * d - t) > 0.6 for t in taken))
            taken.append(x)
            self.trunk_x[net] = (x, held)
            for ch in held:
                ch.touch(net, x)

        for net in ports:
            self.port_at(net)[0].touch(net, self.port_at(net)[1])
        for ch in self.chans:
            ch.pack()

        # heights from the packed channels
        self.y_p = self.cm.y0 + 0.6 * (self.cm.count - 1) + 2.0
        self.y_ntap = self.y_p + self.hp + 1.3
        self.cpt.y0 = self.y_ntap + 2.0
        for ch in self.chans:
            ch.stubs.clear()

        # pass 2: the devices, their straps to the taps
        for kind, w, l, ng, x, y, bot, top_net, gate, gside, cols, chs in self.devices(self.y_p):
            mos(kind, w, l, ng, x, y, bot, top_net, gate, gside, cols, chs)
            if kind == "n" and bot in RAILS:
                box("Metal1", x, Y_TAPN + 0.9, x + 0.3, y - 0.4)
            if kind == "p" and top_net in RAILS:
                xs = x + 0.15 + l + 0.38
                box("Metal1", xs - 0.15, y + w / ng + 0.4, xs + 0.15, self.y_ntap + 0.1)
        ptap_row(X0 - 0.5, self.x_end + 0.5, Y_TAPN)
        label("VSS", "Metal1", X0, Y_TAPN + 0.5)
        box("ThickGateOx", X0 - 1.5, Y_TAPN - 0.5, self.x_end + 1.5, self.y_ntap + 2.0)
        # wells: one a PMOS bulk net, each with its ntap strip
        wells = {}
        for d, k in zip(self.p, self.place_at):
            if d:
                x = X0 + k * SLOT + P_SHIFT
                wells.setdefault(self.bulk.get(d[0], self.well), []).extend([x, x + act_width(d[5], d[6])])
        for net, xs in wells.items():
            x1, x2 = min(xs) - 1.0, max(xs) + 1.0
            if net == self.well:
                x1, x2 = min(x1, well_span[0]), max(x2, well_span[1])
            ntap_row(x1, x2, self.y_ntap)
            box("NWell", x1 - 1.0, self.y_p - 1.8, x2 + 1.0, self.y_ntap + 2.0)
            box("pSD", min(xs) - 0.5, self.y_p - 1.4, max(xs) + 0.5, self.y_ntap - 0.6)
            label(net, "Metal1", x1 + 0.5, self.y_ntap + 0.5)

    def finish(self):
        """Trunks, ports and channels; writes the GDS."""
        for net, (x, held) in self.trunk_x.items():
            trunk(net, x, *held)
        for net in self.ports:
            port(net, *self.port_at(net))
        for ch in self.chans:
            ch.draw()
        draw.write()
