"""The extracted core as the whole-circuit benches simulate it: Magic's netlist of the drawn core with
each set of parallel MOS fingers written as one device, and the dummies left out.

    python3 layout/sim_netlist.py IN OUT      (make: build/extracted/core.spice to core_sim.spice)

Fingers are parallel when they share model, gate, bulk, L and the pair of drain and source in either
order: one device then carries their summed w, ad, as, pd and ps (a finger turned round gives its ad to as)
and ng = the number of fingers, which is how the kit's PSP model takes a multi-finger device. A device
whose terminals are all one net (a dummy: MOS tied off, or a cmim with both plates on VSS) carries no
current and is left out. Every other line (parasitic capacitors, resistors, the rest) is kept as it is.
signoff checks the result against the schematic and against Magic's capacitance ([[cell]] extracted).
Exits 1, printing why, on a device line it cannot read.
"""
import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not m:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def reduce(lines):
    """Lines of the reduced netlist; the dummies and fingers it took out are counted in the result's
    first line, a comment."""
    out, mos, dropped, merged = [], {}, 0, 0
    for ln in lines:
        w = ln.split()
        if not w or not w[0][:1].upper() == "X":
            out.append(ln)
            continue
        model = next((x for x in w[1:] if "=" not in x and (x in MOS or x in ("cap_cmim", "rppd"))), None)
        if model is None:
            raise NetlistError(f"device of unknown kind: {ln}")
        nets = w[1:w.index(model)]
        if len(set(nets)) == 1 and model != "rppd":
            dropped += 1
            continue
        if model not in MOS:
            out.append(ln)
            continue
        if len(nets) != 4:
            raise NetlistError(f"MOS without 4 terminals: {ln}")
        params = dict(x.split("=", 1) for x in w[w.index(model) + 1:])
        d, g, s, b = nets
        key = (model, g, b, params.get("l"), frozenset((d, s)), params.get("pre_layout"))
        if key not in mos:
            mos[key] = {"name": w[0], "nets": nets, "model": model, "p": dict(params), "n": 1}
            for k in SUMMED:
                mos[key]["p"][k] = value(params[k])
            out.append(key)
            continue
        first = mos[key]
        turned = first["nets"][0] != d
        for k in SUMMED:
            src = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(k, k) if turned else k
            first["p"][k] += value(params[src])
        first["n"] += 1
        merged += 1
    text = [f"* {dropped} dummies left out, {merged} fingers merged into their first (layout/sim_netlist.py)"]
    for item in out:
        if isinstance(item, tuple):
            m = mos[item]
            p = dict(m["p"])
            p["ng"] = str(m["n"] * int(p.get("ng", "1")))
            for k in SUMMED:
                p[k] = f"{p[k]:.6g}"
            text.append(" ".join([m["name"], *m["nets"], m["model"]] + [f"{k}={v}" for k, v in p.items()]))
        else:
            text.append(item)
    return text


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: sim_netlist.py IN OUT")
    try:
        with open(sys.argv[1]) as f:
            lines = f.read().replace("\n+", " ").splitlines()
        text = reduce(lines)
    except (OSError, NetlistError) as e:
        sys.exit(f"sim_netlist.py: error: {e}")
    with open(sys.argv[2], "w") as f:
        f.write("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
