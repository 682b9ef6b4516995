"""Wiring capacitance per net of the extracted sampler (build/extracted/sampler.spice, written by
`signoff extract signoff/sampler.toml sampler`): each net's total is the sum of the capacitors of the
extracted netlist that touch it (a coupling capacitor counts for both of its nets, a capacitor to a supply
or to ground for its net). Prints a markdown table of the nets that set the sampler's speed and the total of
all the netlist's capacitors (each counted once). Run: python3 layout/wiring_caps.py [NETLIST] (make
wiring-caps). A missing, empty, cut-off or garbled netlist, or one without a net of the table, is an error,
never a table of zeros."""
import re
import sys

NETLIST = "build/extracted/sampler.spice"
NETS = ["dip", "din_", "xp", "xn", "yp", "yn", "tail", "outp", "outn", "ga0", "ga1", "ga2", "gb0", "gb1",
        "gb2", "clk", "clkb", "din", "dinr", "vref", "dq"]
# the design review's goals (fF at most)
GOALS = {"dip": 4.0, "din_": 4.0, "xp": 3.0, "xn": 3.0}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumak])?(?:f|F)?$", re.I)


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number (2.05e-16, 0.2f, 1.5fF) in farads."""
    m = NUMBER.match(text.strip())
    if not m:
        raise NetlistError(f"not a capacitance: {text!r}")
    suffix = (m.group(2) or "").lower()
    return float(m.group(1)) * (1e6 if suffix == "meg" else SCALE[suffix])


def lines_of(text):
    """The netlist's cards, continuation lines joined, comments dropped."""
    cards = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError("a continuation line before any card")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def read(path):
    """Returns (nets seen on any card, {(a, b): farads} summed per pair of nets)."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise NetlistError(f"cannot read {path}: {e.strerror}") from e
    cards = lines_of(text)
    if not any(c.lower().startswith(".subckt") for c in cards):
        raise NetlistError(f"{path} has no .subckt card")
    if not any(c.lower().startswith(".ends") for c in cards):
        raise NetlistError(f"{path} has no .ends card (a cut-off netlist)")
    nets, caps = set(), {}
    for card in cards:
        fields = card.split()
        head = fields[0].lower()
        if head.startswith(".subckt"):
            nets.update(fields[2:])
        elif head.startswith("c"):
            if len(fields) < 4:
                raise NetlistError(f"a capacitor without two nodes and a value: {card!r}")
            a, b = fields[1], fields[2]
            text_value = fields[3].split("=", 1)[-1] if "=" in fields[3] else fields[3]
            farads = value(text_value)
            if farads < 0:
                raise NetlistError(f"a negative capacitance: {card!r}")
            nets.update((a, b))
            key = tuple(sorted((a, b)))
            caps[key] = caps.get(key, 0.0) + farads
        elif head.startswith(("x", "m")):
            # a device: its nodes up to its model (the first field with '=' or the model name ends them)
            nodes = []
            for field in fields[1:]:
                if "=" in field:
                    break
                nodes.append(field)
            nets.update(nodes[:-1])
    if not caps:
        raise NetlistError(f"{path} has no capacitors (was it extracted with capacitance?)")
    return nets, caps


def per_net(caps):
    """fF per net: every capacitor counted on both of its nets (once where both ends are one net)."""
    totals = {}
    for (a, b), farads in caps.items():
        for net in {a, b}:
            totals[net] = totals.get(net, 0.0) + farads * 1e15
    return totals


def table(path=NETLIST, nets=NETS):
    seen, caps = read(path)
    totals = per_net(caps)
    rows = ["| net | wiring (fF) | goal (fF) |", "|---|---|---|"]
    for net in nets:
        if net not in seen:
            raise NetlistError(f"net {net} is not in {path}")
        goal = GOALS.get(net)
        mark = "" if goal is None else (f"<= {goal:g}" + ("" if totals.get(net, 0.0) <= goal else " (over)"))
        rows.append(f"| {net} | {totals.get(net, 0.0):.2f} | {mark} |")
    rows.append(f"| total (every capacitor once) | {sum(caps.values()) * 1e15:.1f} | |")
    return "\n".join(rows)


def main(argv):
    path = argv[1] if len(argv) > 1 else NETLIST
    try:
        print(table(path))
    except NetlistError as e:
        sys.exit(f"wiring_caps: {e}")


if __name__ == "__main__":
    main(sys.argv)
