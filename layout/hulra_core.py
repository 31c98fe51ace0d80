# Hulra core layout

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "res": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
    "capm": (89, 44),
}
LABEL = (70, 5)
PORTS = ["vdd", "vss", "hold", "hold_b", "inp", "inn", "out", "vo1", "cc_in"]

# input pair halves as (gate, drain), A B over B A
PAIR = [
    [("inn", "d1"), ("inp", "vo1")],  # xm1a, xm2a
    [("inp", "vo1"), ("inn", "d1")],  # xm2b, xm1b
]

# met3 buses right of the rows, left to right
BUSES = ["cs", "d1", "vo1", "inn", "inp", "out", "pbias", "nbias", "source", "start",
         "hold", "hold_b", "ready", "ready_b", "vdd", "vss", "cc_in"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("hulra_core")


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x0, y0, x1, y1):
    box = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def square(layer, x, y, size):
    left, bottom, side = nm(x) - nm(size) // 2, nm(y) - nm(size) // 2, nm(size)
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(left, bottom, left + side, bottom + side))


def centred(low, high, size, pitch):
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    first = round(((low + high) / 2 - (count - 1) * pitch / 2) * 200) / 200
    return [round(first + i * pitch, 3) for i in range(count)]


def cuts(layer, x0, y0, x1, y1, size, pitch):
    for x in centred(x0, x1, size, pitch):
        for y in centred(y0, y1, size, pitch):
            square(layer, x, y, size)


def stub(x, y0, y1):
    rect("met1", x - 0.13, y0, x + 0.13, y1)


def via_stack(x, y, low, high):
    for level in range(low, high + 1):
        square(f"met{level}", x, y, 0.6)
        if level < high:
            square(f"via{level}", x, y, 0.15 if level == 1 else 0.2)


# Draw MOS fingers on one diffusion
# A terminal is (net, x, y where its met1 starts, direction of its channel). A column
# given as None stays uncontacted, as the inner nodes of series stacks do.
def mos(x, y, kind, w, l, gates, columns, up):
    sd = 0.29 if l >= 0.33 else 0.4
    width = len(gates) * l + len(columns) * sd
    rect("diff", x, y, x + width, y + w)
    rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    if kind == "lvt":
        rect("lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)
    side = 1 if up else -1
    edge = y + w if up else y
    contact = edge + side * 0.4
    terminals, ends = [], []

    # contact the gates beyond the diffusion
    for k, net in enumerate(gates):
        left = x + sd + k * (l + sd)
        centre = left + l / 2
        tail = y - 0.15 if up else y + w + 0.15
        if l >= 0.33:
            rect("poly", left, tail, left + l, edge + side * 0.565)
            row = centred(left + 0.08, left + l - 0.08, 0.17, 0.34)
        else:
            rect("poly", left, tail, left + l, edge + side * 0.3)
            rect("poly", centre - 0.165, edge + side * 0.235, centre + 0.165, edge + side * 0.565)
            row = [centre]
        for cx in row:
            square("licon", cx, contact, 0.17)
        rect("li", row[0] - 0.165, contact - 0.115, row[-1] + 0.165, contact + 0.115)
        square("mcon", centre, contact, 0.17)
        ends += [row[0], row[-1]]
        terminals.append((net, centre, contact - side * 0.145, side))
    rect("npc", min(ends) - 0.185, contact - 0.185, max(ends) + 0.185, contact + 0.185)

    # contact the source and drain columns
    licons = centred(y + 0.06, y + w - 0.06, 0.17, 0.34)
    low, high = min(licons[0] - 0.165, y + w / 2 - 0.2), max(licons[-1] + 0.165, y + w / 2 + 0.2)
    mcons = centred(low, high, 0.17, 0.36)
    for k, net in enumerate(columns):
        if net is None:
            continue
        cx = x + sd / 2 + k * (l + sd)
        for cy in licons:
            square("licon", cx, cy, 0.17)
        rect("li", cx - 0.085, low, cx + 0.085, high)
        for cy in mcons:
            square("mcon", cx, cy, 0.17)
        bottom, upper = mcons[0] - 0.145, mcons[-1] + 0.145
        stub(cx, bottom, upper)
        terminals.append((net, cx, upper if up else bottom, -side))
    return terminals, x + width


# Place islands side by side, bottoms aligned
def row(x, y, up, islands, gap=0.7):
    terminals = []
    for kind, w, l, gates, columns in islands:
        found, x = mos(x, y, kind, w, l, gates, columns, up)
        terminals += found
        x += gap
    return terminals, x - gap


# Horizontal met2 tracks between rows, bottom to top
class Channel:
    def __init__(self, y, nets):
        self.nets = nets
        self.y = [y + 0.3 + 0.6 * i for i in range(len(nets))]
        self.top = y + 0.6 * len(nets)
        self.span = {}


# Run each terminal's met1 to the nearest track of its net
# Every row keeps its own tracks on its side of a channel, and two rows share only the
# track where their sides meet, so the met1 of one row never crosses the other's.
def connect(terminals, channel, side):
    for net, x, start, direction in terminals:
        if direction != side:
            continue
        options = [i for i, name in enumerate(channel.nets) if name == net]
        i = options[0] if side > 0 else options[-1]
        y = channel.y[i]
        rect("met1", x - 0.13, start, x + 0.13, y + side * 0.16)
        square("via1", x, y, 0.15)
        low, high = channel.span.get(i, (x, x))
        channel.span[i] = (min(low, x), max(high, x))


# Draw a tap strip tied under the columns of its own net, so that the ties merge with them
def tap_strip(x0, x1, y, kind, net, side, ties):
    rect("tap", x0, y, x1, y + 0.41)
    rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.535)
    xs = centred(x0 + 0.12, x1 - 0.12, 0.17, 0.34)
    for cx in xs:
        square("licon", cx, y + 0.205, 0.17)
    rect("li", xs[0] - 0.165, y + 0.12, xs[-1] + 0.165, y + 0.29)
    for cx in ties:
        square("mcon", cx, y + 0.205, 0.17)
    return [(net, cx, y + 0.205 - side * 0.145, side) for cx in ties]


# Draw a tap ring with li and met1 all round
def ring(x0, y0, x1, y1, kind):
    implant = "nsdm" if kind == "n" else "psdm"
    for a, b, c, d in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
        rect("tap", a - 0.205, b - 0.205, c + 0.205, d + 0.205)
        rect(implant, a - 0.33, b - 0.33, c + 0.33, d + 0.33)
        rect("li", a - 0.085, b - 0.085, c + 0.085, d + 0.085)
        rect("met1", a - 0.13, b - 0.13, c + 0.13, d + 0.13)
    for y in (y0, y1):
        for cx in centred(x0 + 0.1, x1 - 0.1, 0.17, 0.34):
            square("licon", cx, y, 0.17)
        for cx in centred(x0 + 0.1, x1 - 0.1, 0.17, 0.36):
            square("mcon", cx, y, 0.17)
    for x in (x0, x1):
        for cy in centred(y0 + 0.5, y1 - 0.5, 0.17, 0.34):
            square("licon", x, cy, 0.17)
        for cy in centred(y0 + 0.5, y1 - 0.5, 0.17, 0.36):
            square("mcon", x, cy, 0.17)


# Draw a res_high_po strip with slotted heads and return the head centres
# The body under the poly.res marker is exactly l long, since LVS does not compare it.
def resistor(x, top_y, l):
    bottom = top_y - l - 4.16
    rect("poly", x - 0.705, bottom, x + 0.705, top_y)
    rect("res", x - 0.705, bottom + 2.08, x + 0.705, top_y - 2.08)
    heads = []
    for low, high in ((top_y - 2.16, top_y), (bottom, bottom + 2.16)):
        for slot in (-0.355, 0.355):
            rect("licon", x + slot - 0.095, low + 0.08, x + slot + 0.095, high - 0.08)
        rect("li", x - 0.705, low, x + 0.705, high)
        cuts("mcon", x - 0.625, low + 0.08, x + 0.625, high - 0.08, 0.17, 0.36)
        rect("met1", x - 0.655, low + 0.03, x + 0.655, high - 0.03)
        heads.append((low + high) / 2)
    return heads


# Draw a cap_mim_m3_1 with its met3 bottom plate and met4 top plate
def mim(x, y, size, pitch):
    rect("capm", x, y, x + size, y + size)
    rect("met3", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
    cuts("via3", x + 0.3, y + 0.3, x + size - 0.3, y + size - 0.3, 0.2, pitch)
    rect("met4", x + 0.195, y + 0.195, x + size - 0.195, y + size - 0.195)


# Draw the pbias units in the vdd n-well with the start-up PMOS beside them
def pmos_rows():
    units = [("pbias", "out")] * 5 + [("pbias", "nbias")] + [("pbias", "cs")] * 2 \
        + [("pbias", "pbias")] + [("pbias", "out")] * 5
    gates, columns = ["vdd"], ["vdd", "vdd"]
    for gate, drain in units:
        gates += [gate, gate]
        columns += [drain, "vdd"]
    below = Channel(0.71, ["vdd", "out", "cs", "nbias", "pbias", "ready", "ready_b", "start"])
    y = below.top + 0.5
    terminals, right = row(0.0, y, True, [
        ("p", 5, 1, gates + ["pbias", "pbias"], columns + ["ready", "vdd"]),
        ("p", 5, 1, ["vdd"], ["vdd", "vdd"]),
        ("p", 0.84, 0.15, ["ready", "hold", "ready"], ["ready_b", "vdd", None, "start"]),
        ("p", 1, 0.15, ["hold_b"], ["vdd", "pbias"]),
    ])
    ties = [x for net, x, _, side in terminals if net == "vdd" and side < 0]
    connect(tap_strip(-0.5, right + 0.5, 0.0, "n", "vdd", 1, ties), below, 1)
    rect("nwell", -0.8, -0.3, right + 0.8, y + 5.3)
    above = Channel(y + 5.8, ["pbias", "vdd", "ready", "hold", "hold_b"])
    connect(terminals, below, -1)
    connect(terminals, above, 1)
    return [below, above], right


# Draw the NMOS rows inside a vss ring: the start-up row with the keeper and re-arm chain,
# the bias, then the mirror load beside the second stage
def nmos_rows(bottom):
    below = Channel(bottom + 0.8, ["vdd", "ready_b", "hold", "ready", "start"])
    y = below.top + 0.8
    startup, startup_end = row(0.0, y, False, [
        ("n", 0.42, 8, ["ready_b"] * 2 + ["vdd"] * 5, ["vss", None, "ready", None, None, None, None, "vss"]),
        ("n", 0.42, 0.15, ["hold", "ready", "hold", "ready"], ["ready", "vss", "start", "vss", "ready_b"]),
        ("n", 1, 0.15, ["hold"], ["vss", "nbias"]),
        ("n", 0.42, 2, ["start"], ["vss", "pbias"]),
    ])
    connect(startup, below, -1)
    middle = Channel(y + 1 + 0.5, ["ready", "start", "ready_b", "nbias", "pbias", "vss", "pbias", "nbias", "source"])
    connect(startup, middle, 1)

    # bias NMOS as B B A B B with a dummy at each end, over a p-tap that keeps it within latch-up reach
    y = middle.top + 1.41
    bias, bias_end = row(0.0, y, True, [
        ("n", 4, 2, ["vss"], ["vss", "vss"]),
        ("n", 4, 2, ["nbias"] * 2, ["source", "pbias", "source"]),
        ("n", 4, 2, ["nbias"], ["vss", "nbias"]),
        ("n", 4, 2, ["nbias"] * 2, ["source", "pbias", "source"]),
        ("n", 4, 2, ["vss"], ["vss", "vss"]),
    ])
    ties = [x for net, x, _, side in bias if net == "vss" and side < 0]
    connect(tap_strip(-0.3, bias_end + 0.5, middle.top + 0.4, "p", "vss", -1, ties), middle, -1)
    connect(bias, middle, -1)
    gates = Channel(y + 4 + 0.8, ["nbias", "vss", "d1", "vo1"])
    connect(bias, gates, 1)

    # mirror load as A B B A, then m6 at the same orientation
    y = gates.top + 0.8
    mirror, mirror_end = row(0.0, y, False, [
        ("n", 4, 4, ["vss"], ["vss", "vss"]),
        ("n", 4, 4, ["d1"] * 4, ["d1", "vss", "vo1", "vss", "d1"]),
        ("n", 4, 4, ["vss"], ["vss", "vss"]),
        ("n", 9, 2, ["vss"] + ["vo1"] * 4 + ["vss"], ["vss", "vss", "out", "vss", "out", "vss", "vss"]),
    ])
    connect(mirror, gates, -1)
    drains = Channel(y + 9 + 0.5, ["vss", "d1", "vo1", "out"])
    connect(mirror, drains, 1)

    right = max(startup_end, bias_end, mirror_end)
    ring(-1.2, bottom, right + 1.2, drains.top + 0.8, "p")
    return [below, middle, gates, drains], right, drains.top + 0.8


# Draw the input pair in its own n-well, one row of dummies on every side
def input_pair(bottom, centre):
    width = 6 * 4 + 7 * 0.29
    x = round((centre - width / 2) * 200) / 200
    dummy = ("lvt", 2, 4, ["cs"] * 6, ["cs"] * 7)
    halves = []
    for line in PAIR:
        gates, columns = ["cs"], ["cs"]
        for gate, drain in line:
            gates += [gate, gate]
            columns += ["cs", drain]
        halves.append(("lvt", 12.5, 4, gates + ["cs"], columns + ["cs", "cs"]))

    # stack dummy row, A B, B A, dummy row with gates routed to the middle
    # Each row keeps its own inn and inp track, and both inputs have the same neighbours.
    channels = [Channel(bottom + 0.8, ["cs"])]
    y = channels[-1].top + 0.8
    lower, right = row(x, y, False, [dummy])
    connect(lower, channels[-1], -1)
    channels.append(Channel(y + 2 + 0.5, ["cs", "vo1", "d1"]))
    connect(lower, channels[-1], 1)
    y = channels[-1].top + 0.5
    first, _ = row(x, y, True, [halves[0]])
    connect(first, channels[-1], -1)
    channels.append(Channel(y + 12.5 + 0.8, ["inn", "inp", "cs", "inn", "inp"]))
    connect(first, channels[-1], 1)
    y = channels[-1].top + 0.8
    second, _ = row(x, y, False, [halves[1]])
    connect(second, channels[-1], -1)
    channels.append(Channel(y + 12.5 + 0.5, ["d1", "vo1", "cs"]))
    connect(second, channels[-1], 1)
    y = channels[-1].top + 0.5
    upper, _ = row(x, y, True, [dummy])
    connect(upper, channels[-1], -1)
    channels.append(Channel(y + 2 + 0.8, ["cs"]))
    connect(upper, channels[-1], 1)

    top_y = channels[-1].top + 0.8
    ring(x - 1.2, bottom, right + 1.2, top_y, "n")
    rect("nwell", x - 1.7, bottom - 0.5, right + 1.7, top_y + 0.5)
    return channels, right + 1.2


# Draw Cc over no device, the resistors with a dummy strip each side, and the latch
# capacitors; return the met2 wires that reach the buses as (net, y, x)
def passives():
    wires = []
    resistor_top = -6.0
    cc_top = resistor_top - 1.0
    mim(0.5, cc_top - 31.6, 31.6, 0.8)
    rect("met3", 10.0, cc_top + 0.2, 12.0, resistor_top + 1.2)
    cuts("via2", 10.2, resistor_top + 0.7, 11.8, resistor_top + 1.1, 0.2, 0.4)
    wires.append(("out", resistor_top + 0.9, 10.0))

    # tie the resistor heads: tops up to their lanes, vss bottoms to one strap
    strips = [(35.5, 20, "vss", "vss"), (37.91, 20, "cc_in", "ccm"), (40.32, 36, "source", "vss"),
              (42.73, 36, "vss", "vss")]
    lanes = {"vss": 1.5, "source": 2.1, "cc_in": 2.7}
    strap = resistor_top - 36 - 4.16 - 0.8
    tails = []
    for x, l, top_net, bottom_net in strips:
        head, tail = resistor(x, resistor_top, l)
        tails.append(tail)
        lane = resistor_top + lanes[top_net]
        stub(x, head, lane + 0.16)
        square("via1", x, lane, 0.15)
        wires.append((top_net, lane, x))
        if bottom_net == "vss":
            stub(x, tail, strap)
    low, high = strips[0][0], strips[-1][0]
    rect("rpm", low - 0.905, strap + 0.6, high + 0.905, resistor_top + 0.2)
    rect("psdm", low - 0.815, strap + 0.69, high + 0.815, resistor_top + 0.11)
    rect("npc", low - 0.8, strap + 0.705, high + 0.8, resistor_top + 0.095)
    rect("met1", low - 0.13, strap - 0.2, high + 0.3, strap + 0.2)
    square("via1", high, strap, 0.15)
    wires.append(("vss", strap, high))

    # join ccm from the Rz head to the Cc top plate on met4
    via_stack(strips[1][0], tails[1], 1, 4)
    rect("met4", 31.0, tails[1] - 0.3, strips[1][0], tails[1] + 0.3)

    # latch capacitors, top plate first: ready to vss and vdd to ready_b
    x = 47.0
    for y, top_net, bottom_net in ((resistor_top - 12, "ready", "vss"), (resistor_top - 20, "vdd", "ready_b")):
        mim(x, y, 2.0, 0.4)
        rect("met3", x + 2.2, y - 0.2, x + 3.4, y + 0.6)
        square("via2", x + 2.9, y + 0.2, 0.2)
        wires.append((bottom_net, y + 0.2, x + 2.9))
        rect("met4", x + 0.7, y + 1.8, x + 1.3, y + 5.0)
        via_stack(x + 1.0, y + 4.7, 2, 4)
        wires.append((top_net, y + 4.7, x + 1.0))
    return wires


# Run the tracks and wires to the buses, and label the ports on the buses
def buses(channels, wires, spine):
    bus_x = {net: spine + 1.0 * i for i, net in enumerate(BUSES)}
    for channel in channels:
        for i, (low, high) in channel.span.items():
            wires.append((channel.nets[i], channel.y[i], low, high))
    reach = {}
    for net, y, low, *rest in wires:
        high = rest[0] if rest else low
        x = bus_x[net]
        rect("met2", min(low, x) - 0.2, y - 0.15, max(high, x) + 0.3, y + 0.15)
        square("via2", x, y, 0.2)
        reach.setdefault(net, []).append(y)
    for net, ys in reach.items():
        x = bus_x[net]
        rect("met3", x - 0.2, min(ys) - 0.4, x + 0.2, max(ys) + 0.4)
        if net in PORTS:
            text = db.Text(net, db.Trans(db.Point(nm(x), nm(max(ys)))))
            text.halign = db.HAlign.HAlignRight if BUSES.index(net) % 2 else db.HAlign.HAlignLeft
            top.shapes(layout.layer(*LABEL)).insert(text)


# Tie a ring to the tracks of its net that cross its right side
def tie_ring(channels, x, net):
    for channel in channels:
        for i, name in enumerate(channel.nets):
            if name == net and i in channel.span:
                square("via1", x, channel.y[i], 0.15)


def build():
    pmos_channels, pmos_end = pmos_rows()
    nmos_channels, nmos_end, nmos_top = nmos_rows(pmos_channels[-1].top + 0.8)
    pair_channels, pair_ring = input_pair(nmos_top + 2.0, nmos_end / 2)
    tie_ring(nmos_channels, nmos_end + 1.2, "vss")
    tie_ring(pair_channels, pair_ring, "cs")
    wires = passives()
    buses(pmos_channels + nmos_channels + pair_channels, wires, max(pmos_end, nmos_end) + 4.0)


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hulra_core.gds")
    build()
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    box = top.dbbox()
    print(f"wrote {target}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
