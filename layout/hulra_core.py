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
PORTS = ["vdd", "vss", "hold", "hold_b", "cc_b", "inp", "inn", "out", "vo1", "cc_in", "run"]

# inner nets that benches probe by name
NAMED = ["start"]

# input pair halves as (gate, drain), A B over B A
PAIR = [
    [("inn", "d1"), ("inp", "vo1")],  # xm1a, xm2a
    [("inp", "vo1"), ("inn", "d1")],  # xm2b, xm1b
]

# met3 buses right of the rows, left to right
# The sequencing lines come first, to keep their wiring short. pbias sits between two vdd
# buses and nbias between two vss buses, both far from out.
BUSES = ["hold", "run", "cc_b", "run_b", "start", "hold_b", "ready_b", "load_supply", "vdd", "pbias", "vdd", "vss",
         "nbias", "vss", "supply", "vss", "sink", "source", "cs", "vo1", "inn", "inp", "cc_in", "out"]

# nets that stay off the buses
# Their tracks join on a short met3 strap over the rows, the clamp, phase and latch nodes at
# their PMOS drain. Wiring on ready slows the start-up latch, which holds the injection on
# and lifts pbias. Wiring on the phase and window timers lengthens both phases, and wiring
# on lift slows the vo1 preset. d1 and ref ran beside vo1 all the way to the buses and cost
# about 0.8 degrees of core_phase_margin, so they join over the mirror row instead.
LOCAL = ["ready", "timer", "open", "closed", "phase", "phase_b", "preset_gate", "lift", "d1", "ref"]

# supply, output and output-stage cut tracks are wide enough for two vias at every join
WIDE = {"vdd", "vss", "out", "sink", "load_supply"}

# bias lines and the rail that must run on both sides of them
# The clamp's supply floats at vo1 through the clamp device while the window is shut, so
# ripple coupled onto it reaches vo1; it is shielded like the bias lines.
SHIELDS = {"pbias": "vdd", "nbias": "vss", "supply": "vss"}

# pbias unit size (w, l)
UNIT = (5, 1)

# output-stage cut widths in um, drawn as 5 um fingers
CUTS = {"n": 40, "p": 80}

# MIM sides in um
SIDES = {"ready": 2.0, "ready_b": 2.0, "timer": 5.0, "phase": 3.0, "kick": 5.0}

# pbias unit islands, left to right, as (source, dummies, groups of (drain, pairs), dummies)
# The m7 groups sit on islands of their own, since their sources are cut from vdd, with
# dummies tied wholly to load_supply. The dummy counts hold every device's mean edge
# stress within 0.1 per um of the others.
UNITS = [
    ("load_supply", 3, [("out", 5)], 3),
    ("vdd", 3, [("nbias", 1), ("cs", 2), ("pbias", 1), ("cs", 2)], 3),
    ("load_supply", 3, [("out", 5)], 3),
    ("vdd", 7, [("ready", 1)], 0),
]

# dummies beyond the clamp replica pair, tied to vdd
# The replica's two units share their lift drain, so no dummy loads lift, which sets the vo1
# preset. Four lift-tied dummies beyond a single replica unit had let the start after a long
# power-down overshoot by about 13 mV more at tt.
REPLICA_DUMMIES = 3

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


# Place one via on a track, or two stacked across a wide track
def vias(layer, x, y, net):
    size, offset = (0.15, 0.16) if layer == "via1" else (0.2, 0.2)
    for dy in ((-offset, offset) if net in WIDE else (0,)):
        square(layer, x, y + dy, size)


def via_stack(x, y, low, high, double=False):
    for level in range(low, high + 1):
        if double:
            rect(f"met{level}", x - 0.3, y - 0.5, x + 0.3, y + 0.5)
        else:
            square(f"met{level}", x, y, 0.6)
        if level < high:
            size = 0.15 if level == 1 else 0.2
            for dy in ((-0.2, 0.2) if double else (0,)):
                square(f"via{level}", x, y + dy, size)


# Draw MOS fingers on one diffusion
# A terminal is (net, x, y where its met1 starts, direction of its channel). A column
# given as None stays uncontacted, as the inner nodes of series stacks do. Columns of the
# nets in short are contacted only at the end where their met1 leaves.
def mos(x, y, kind, w, l, gates, columns, up, short=()):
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
        kept, reached, ends = mcons, licons, (low, high)
        if net in short:
            kept = mcons[:2] if up else mcons[-2:]
            reached = [cy for cy in licons if kept[0] - 0.2 <= cy <= kept[-1] + 0.2]
            ends = (min(reached[0], kept[0]) - 0.165, max(reached[-1], kept[-1]) + 0.165)
        for cy in reached:
            square("licon", cx, cy, 0.17)
        rect("li", cx - 0.085, ends[0], cx + 0.085, ends[1])
        for cy in kept:
            square("mcon", cx, cy, 0.17)
        bottom, upper = kept[0] - 0.145, kept[-1] + 0.145
        stub(cx, bottom, upper)
        terminals.append((net, cx, upper if up else bottom, -side))
    return terminals, x + width


# Place islands side by side, bottoms aligned; an island may give its own gap to the next
def row(x, y, up, islands, gap=0.7, short=()):
    terminals = []
    for kind, w, l, gates, columns, *after in islands:
        found, x = mos(x, y, kind, w, l, gates, columns, up, short)
        terminals += found
        x += after[0] if after else gap
    return terminals, x - (after[0] if after else gap)


# Horizontal met2 tracks between rows, bottom to top
class Channel:
    def __init__(self, y, nets):
        self.nets = nets
        self.y = []
        for net in nets:
            pitch = 1.0 if net in WIDE else 0.6
            self.y.append(y + pitch / 2)
            y += pitch
        self.top = y
        self.span = {}

    # Run the shield tracks beside each bias track at least as far as it goes
    def shield(self):
        for i, net in enumerate(self.nets):
            if net not in SHIELDS or i not in self.span:
                continue
            for j in (i - 1, i + 1):
                assert self.nets[j] == SHIELDS[net], f"{net} track without its {SHIELDS[net]} shield"
                low, high = self.span[i]
                near = self.span.get(j, (low, high))
                self.span[j] = (min(low, near[0]), max(high, near[1]))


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
        reach = 0.32 if net in WIDE else 0.16
        rect("met1", x - 0.13, start, x + 0.13, y + side * reach)
        vias("via1", x, y, net)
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


# Tie an n-well to the vdd met2 wire above it with a short n-tap
def well_tie(x, y):
    rect("tap", x - 0.38, y - 0.205, x + 0.38, y + 0.205)
    rect("nsdm", x - 0.505, y - 0.33, x + 0.505, y + 0.33)
    for cx in (x - 0.17, x + 0.17):
        square("licon", cx, y, 0.17)
    rect("li", x - 0.335, y - 0.085, x + 0.335, y + 0.085)
    square("mcon", x, y, 0.17)
    rect("met1", x - 0.2, y - 0.32, x + 0.2, y + 0.32)
    vias("via1", x, y, "vdd")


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


# Build an output-stage cut as 5 um fingers between alternate source and drain columns
def cut(kind, gate, source, drain):
    fingers = round(CUTS[kind] / 5)
    return (kind, 5, 0.15, [gate] * fingers, [(source, drain)[k % 2] for k in range(fingers + 1)])


# Build the pbias unit islands from UNITS
# Units pair up on shared drains, and each island ends in dummies tied to its source. The
# clamp replica pair xrefpa and xrefpb ends the last island.
def unit_islands():
    islands = []
    for source, left, groups, right in UNITS:
        gates, columns = [source] * left, [source] * (left + 1)
        for drain, pairs in groups:
            gates += ["pbias"] * 2 * pairs
            columns += [drain, source] * pairs
        islands.append(["p", *UNIT, gates + [source] * right, columns + [source] * right])
    islands[-1][3] += ["pbias"] * 2 + ["vdd"] * REPLICA_DUMMIES
    islands[-1][4] += ["lift", "vdd"] + ["vdd"] * REPLICA_DUMMIES
    return [tuple(island) for island in islands]


# Draw the pbias units in the vdd n-well with the start-up, clamp and phase PMOS beside them
# The load groups flank the tail and bias mirror, and the detector pair ends the units
# next to the latch logic, to keep ready short.
# Drains are contacted only at their far end from the gate contacts, because li and met1
# along the whole finger coupled pbias to out and cs and cost about 0.5 dB of psrr_1meg.
# The few um of diffusion left in series are harmless in a current source's drain. The
# window switch ends the row, so its floating supply drain runs little wire over the well.
def pmos_rows():
    below = Channel(0.71, ["vdd", "out", "cs", "load_supply", "ready_b", "start", "open", "closed", "run", "run_b",
                           "vss", "supply", "vss", "nbias", "vss", "vdd", "pbias", "vdd", "lift", "ready", "timer",
                           "phase_b", "preset_gate", "phase"])
    y = below.top + 0.5
    short = {"out", "cs", "nbias", "ready", "lift", "supply", "timer", "phase"}
    terminals, units_end = row(0.0, y, True, unit_islands(), short=short)

    # latch logic, then the clamp and phase logic, the load cut and the window switch
    found, right = row(units_end + 0.7, y, True, [
        ("p", 0.84, 0.15, ["ready", "hold", "ready"], ["ready_b", "vdd", None, "start"]),
        ("p", 1, 4, ["pbias"], ["vdd", "timer"]),
        ("p", 1, 0.15, ["hold_b"], ["vdd", "pbias"]),
        ("p", 0.84, 1, ["phase", "timer"], ["phase_b", "vdd", "open"]),
        ("p", 0.84, 0.25, ["run"], ["lift", "preset_gate"]),
        ("p", 0.84, 0.25, ["open", "run"], ["closed", "vdd", "closed"]),
        ("p", 2, 0.25, ["phase_b", "run"], ["run", "vdd", "run_b"]),
        ("p", 1, 2, ["pbias"], ["vdd", "phase"]),
        cut("p", "run_b", "vdd", "load_supply"),
        ("p", 4, 0.25, ["closed"], ["vdd", "supply"]),
    ], short=short)
    terminals += found
    ties = [x for net, x, _, side in terminals if net == "vdd" and side < 0]
    connect(tap_strip(-0.5, right + 0.5, 0.0, "n", "vdd", 1, ties), below, 1)

    # a second n-tap over the gates keeps every P-diffusion within latch-up reach; it is
    # tied only between the wide units' gates, where the stubs have room
    above = Channel(y + 6.9, ["load_supply", "vdd", "pbias", "vdd", "lift", "hold", "ready", "hold_b", "open",
                              "phase_b", "run_b", "closed", "timer", "run", "phase"])
    ties = [x for x in ties if x < units_end]
    connect(tap_strip(-0.5, right + 0.5, y + 5.9, "n", "vdd", 1, ties), above, 1)

    # run the well on under the pbias gate track, so that its shields include the well below
    rect("nwell", -0.8, -0.3, right + 0.8, above.y[above.nets.index("pbias") + 1] + 0.6)
    connect(terminals, below, -1)
    connect(terminals, above, 1)
    drains = {}
    for net, x, _, side in terminals:
        if net in LOCAL and side < 0:
            drains.setdefault(net, x)
    return [below, above], right, drains


# Draw the NMOS rows inside a vss ring: the start-up, clamp and phase logic, the bias, then
# the mirror load beside the second stage, its cut, the m6 replica and the clamp devices
def nmos_rows(bottom, ready_x, width):
    below = Channel(bottom + 0.8, ["vdd", "ready_b", "run_b", "hold", "phase_b", "start", "open", "cc_b", "timer",
                                   "run", "phase", "ready"])
    y = below.top + 0.8

    # the re-arm chain, latch logic and keeper meet on their ready columns, under the detector
    startup, startup_end = row(ready_x - 46.455, y, False, [
        ("n", 0.42, 8, ["vdd"] * 5, ["vss", None, None, None, None, "ready"]),
        ("n", 0.42, 0.15, ["hold", "ready", "hold", "ready"], ["ready", "vss", "start", "vss", "ready_b"]),
        ("n", 0.42, 8, ["ready_b"] * 2, ["ready", None, "vss"]),
        ("n", 1, 0.15, ["hold"], ["vss", "nbias"]),
        ("n", 0.42, 2, ["start"], ["vss", "pbias"]),
        ("n", 0.42, 0.15, ["hold", "run_b", "start", "run", "hold", "cc_b", "start"],
         ["lift", "vss", "timer", "vss", "preset_gate", "vss", "phase", "vss"]),
        ("n", 0.42, 1, ["timer", "phase"], ["open", "vss", "phase_b"]),
        ("n", 0.84, 0.15, ["open", "run"], ["closed", None, "vss"]),
        ("n", 1, 0.15, ["phase_b", "run"], ["run", "vss", "run_b"]),
    ])
    connect(startup, below, -1)
    middle = Channel(y + 1 + 0.5, ["ready", "phase", "run", "timer", "closed", "start", "preset_gate", "open",
                                   "phase_b", "run_b", "ready_b", "lift", "vss", "nbias", "vss", "vdd", "pbias", "vdd",
                                   "vss", "nbias", "vss", "source"])
    connect(startup, middle, 1)

    # bias NMOS as B B A B B on three diffusions, over a p-tap that keeps it within latch-up reach
    # xm1 and xm2 share no net, so each diffusion ends in dummies tied to its own outer nets.
    # xm1 sits one pitch in from its diffusion's end, as every xm2 finger does, and the wider
    # gap before it puts its gate on the centroid of the xm2 fingers.
    y = middle.top + 1.41
    xm2 = ("n", 4, 2, ["source", "nbias", "nbias", "source"], ["source", "source", "pbias", "source", "source"])
    bias, bias_end = row(0.0, y, True, [
        xm2 + (0.7 + 2.29,),
        ("n", 4, 2, ["vss", "nbias", "nbias", "nbias"], ["vss", "vss", "nbias", "nbias", "nbias"]),
        xm2,
    ], short={"pbias"})
    ties = [x for net, x, _, side in bias if net == "vss" and side < 0]
    connect(bias, middle, -1)
    gates = Channel(y + 4 + 0.8, ["source", "vss", "nbias", "vss", "run", "preset_gate", "sink", "d1", "vo1", "ref",
                                  "lift"])
    connect(bias, gates, 1)

    # mirror load as A A B B B B A A between vss dummies, m6 at the same orientation between
    # sink dummies, its cut, then the m6 replica, the clamp device and the vo1 preset
    # Each half is two 5 um fingers on a shared drain, so the row ends in vss columns. Dummies
    # tied to d1 at the ends loaded the mirror pole and cost about 0.8 dB of psrr_1meg.
    y = gates.top + 0.8
    mirror, load_end = row(0.0, y, False, [
        ("n", 5, 4, ["vss"] + ["d1"] * 8 + ["vss"],
         ["vss", "vss", "d1", "vss", "vo1", "vss", "vo1", "vss", "d1", "vss", "vss"]),
    ])
    found, mirror_end = row(load_end + 0.7, y, False, [
        ("n", 6.75, 1.5, ["sink"] + ["vo1"] * 10 + ["sink"], ["sink"] * 2 + ["out", "sink"] * 5 + ["sink"]),
        cut("n", "run", "vss", "sink"),
        ("n", 3.75, 1.5, ["ref"] * 2, ["vss", "ref", "vss"]),
        ("n", 4, 1, ["lift"] * 2, ["ref", "lift", "ref"]),
        ("n", 1, 1, ["lift"], ["vo1", "supply"]),
        ("n", 4, 1, ["preset_gate"] * 2, ["out", "vo1", "out"]),
    ])

    # join d1 in the gap after the mirror load and ref at the replica's drain
    joins = {"d1": load_end + 0.35, "ref": [x for net, x, _, side in found if net == "ref" and side > 0][0]}
    mirror += found
    connect(mirror, gates, -1)
    drains = Channel(y + 6.75 + 1.4, ["vss", "sink", "d1", "vo1", "ref", "lift", "vss", "supply", "vss", "out"])
    connect(mirror, drains, 1)

    # run the p-taps across the whole ring, below the bias and above the mirror row, to keep
    # every N-diffusion within latch-up reach
    # The ring runs on under the end of the PMOS row, where the phase capacitor ties to it.
    right = max(startup_end, bias_end, mirror_end, width)
    connect(tap_strip(-0.3, right + 1.0, middle.top + 0.4, "p", "vss", -1, ties), middle, -1)

    # lay an n-well tied to vdd under the pbias track and its shields, so that the track's
    # area capacitance goes to vdd rather than to the substrate
    track = middle.nets.index("pbias")
    low = middle.span[track][0] - 0.6
    rect("nwell", low, middle.y[track - 1] - 0.6, right + 0.6, middle.y[track + 1] + 0.6)
    well_tie(right, middle.y[track - 1])
    ties = [x for net, x, _, side in mirror if net == "vss" and side > 0]
    connect(tap_strip(-0.3, right + 1.0, y + 7.25, "p", "vss", 1, ties), drains, 1)
    ring(-1.2, bottom, right + 1.2, drains.top + 0.8, "p")
    return [below, middle, gates, drains], right, drains.top + 0.8, joins


# Draw the input pair in its own n-well, one row of dummies on every side, inside a vss
# p-tap ring; return its channels, the right side of its n-tap ring and the vss wire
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
    tie_y = y + 6.25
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

    # tie the p-tap ring to vss on a wire level with the lower half, where no track runs
    ring(x - 2.5, bottom - 1.3, right + 2.5, top_y + 1.3, "p")
    vias("via1", right + 2.5, tie_y, "vss")
    return channels, right + 1.2, ("vss", tie_y, right + 2.5)


# Draw Cc as two MIM units over no device, the resistors with a dummy strip each side, and
# the latch and timer capacitors; return the met2 wires to the buses as (net, y, x) and the
# right edge
def passives():
    wires = []
    resistor_top = -6.0
    cc_top = resistor_top - 1.0
    size = 26.5
    units = [0.5, 0.5 + size + 1.2]
    for x in units:
        mim(x, cc_top - size, size, 0.8)

    # join the bottom plates on met3 and the top plates on met4
    rect("met3", units[0] + size, cc_top - size - 0.2, units[1], cc_top + 0.2)
    rect("met4", units[0] + size - 1.0, cc_top - size / 2 - 1.0, units[1] + 1.0, cc_top - size / 2 + 1.0)

    # bring out up from the bottom plates
    out_lane = resistor_top + 0.9
    rect("met3", 10.0, cc_top + 0.2, 12.0, out_lane + 0.4)
    cuts("via2", 10.2, out_lane - 0.3, 11.8, out_lane + 0.3, 0.2, 0.4)
    wires.append(("out", out_lane, 10.0))

    # tie the resistor heads: tops up to their lanes, vss bottoms to one strap
    first = units[1] + size + 2.5
    strips = [(first, 12, "vss", "vss"), (first + 2.41, 12, "cc_in", "ccm"), (first + 4.82, 36, "source", "vss"),
              (first + 7.23, 36, "vss", "vss")]
    lanes = {"vss": 2.0, "source": 2.8, "cc_in": 3.4}
    strap = resistor_top - 36 - 4.16 - 0.8
    tails = []
    for x, l, top_net, bottom_net in strips:
        head, tail = resistor(x, resistor_top, l)
        tails.append(tail)
        lane = resistor_top + lanes[top_net]
        stub(x, head, lane + (0.32 if top_net in WIDE else 0.16))
        vias("via1", x, lane, top_net)
        wires.append((top_net, lane, x))
        if bottom_net == "vss":
            stub(x, tail, strap)
    low, high = strips[0][0], strips[-1][0]
    rect("rpm", low - 0.905, strap + 0.6, high + 0.905, resistor_top + 0.2)
    rect("psdm", low - 0.815, strap + 0.69, high + 0.815, resistor_top + 0.11)
    rect("npc", low - 0.8, strap + 0.705, high + 0.8, resistor_top + 0.095)
    rect("met1", low - 0.13, strap - 0.35, high + 0.3, strap + 0.35)
    vias("via1", high, strap, "vss")
    wires.append(("vss", strap, high))

    # join ccm from the Rz head to the Cc top plates on met4
    via_stack(strips[1][0], tails[1], 1, 4)
    rect("met4", units[1] + size - 1.0, tails[1] - 0.3, strips[1][0], tails[1] + 0.3)

    # latch capacitor from vdd to ready_b, top plate first
    x = high + 3.0
    wires += bused_mim(x, resistor_top - 20, SIDES["ready_b"], "vdd", "ready_b")
    return wires, x + SIDES["ready_b"] + 3.4


# Draw a MIM whose plates leave on met2 wires to the buses, the bottom plate's on the right
# and the top plate's above, and return the wires
def bused_mim(x, y, side, top_net, bottom_net):
    mim(x, y, side, 0.4 if side < 3 else 0.8)
    rect("met3", x + side + 0.2, y - 0.4, x + side + 1.4, y + 0.8)
    vias("via2", x + side + 0.9, y + 0.2, bottom_net)
    rect("met4", x + 0.7, y + side - 0.2, x + 1.3, y + side + 3.0)
    via_stack(x + 1.0, y + side + 2.7, 2, 4, True)
    return [(bottom_net, y + 0.2, x + side + 0.9), (top_net, y + side + 2.7, x + 1.0)]


# Run the tracks and wires to the buses, and label the ports on the buses
def buses(channels, wires, spine):
    places = {}
    for i, net in enumerate(BUSES):
        places.setdefault(net, []).append(i)
    for channel in channels:
        for i, (low, high) in channel.span.items():
            if channel.nets[i] not in LOCAL:
                wires.append((channel.nets[i], channel.y[i], low, high))
    reach = {}
    for net, y, low, *rest in wires:
        high = rest[0] if rest else low
        xs = [spine + i for i in places[net]]
        half = 0.35 if net in WIDE else 0.15
        rect("met2", min(low, *xs) - 0.2, y - half, max(high, *xs) + 0.3, y + half)
        for i in places[net]:
            vias("via2", spine + i, y, net)
            reach.setdefault(i, []).append(y)

    # stretch each shield bus over the whole of its bias bus
    for i, net in enumerate(BUSES):
        if net in SHIELDS:
            for j in (i - 1, i + 1):
                assert BUSES[j] == SHIELDS[net], f"{net} bus without its {SHIELDS[net]} shield"
                reach[j] = reach.get(j, []) + [min(reach[i]), max(reach[i])]
    # lay a vdd n-well under the pbias bus and its shields, tied where a vdd wire meets them
    i = BUSES.index("pbias")
    low, high = min(reach[i]), max(reach[i])
    rect("nwell", spine + i - 1.6, low - 1.0, spine + i + 1.6, high + 1.0)
    ties = [y for net, y, *_ in wires if net == "vdd" and low <= y <= high]
    well_tie(spine + i - 1, ties[0])

    for i, ys in reach.items():
        x = spine + i
        rect("met3", x - 0.2, min(ys) - 0.4, x + 0.2, max(ys) + 0.4)
        net = BUSES[i]
        if net in PORTS + NAMED and places[net][0] == i:
            text = db.Text(net, db.Trans(db.Point(nm(x), nm(max(ys)))))
            text.halign = db.HAlign.HAlignRight if i % 2 else db.HAlign.HAlignLeft
            top.shapes(layout.layer(*LABEL)).insert(text)


# Join the tracks of a local net with a met3 strap at x
def strap(channels, net, x):
    ys = []
    for channel in channels:
        for i, name in enumerate(channel.nets):
            if name != net or i not in channel.span:
                continue
            low, high = channel.span[i]
            y = channel.y[i]
            rect("met2", min(low, x) - 0.2, y - 0.15, max(high, x) + 0.2, y + 0.15)
            square("via2", x, y, 0.2)
            ys.append(y)
    rect("met3", x - 0.2, min(ys) - 0.4, x + 0.2, max(ys) + 0.4)


# Draw the latch, timer and phase capacitors between the PMOS and NMOS rows
# Each is (left edge, side, x of its strap, height of the met4 join above low). They sit
# above the n-well, and their bottom plates tie to the vss ring just above them. Their top
# plates reach the straps on met4. A strap must keep 1.34 um from a capacitor (capm.11), and
# one across the bottom plate's tie would short it to vss.
def local_capacitors(low, ring_y, capacitors, straps):
    for left, side, net_x, join in capacitors:
        near = [x for x in straps if left - 1.6 < x < left + side + 1.6]
        assert not near, f"strap at x = {near} over the capacitor at x = {left}"
        mim(left, low, side, 0.4 if side < 3 else 0.8)
        centre = left + side / 2
        rect("met3", centre - 0.3, low + side, centre + 0.3, ring_y + 0.3)
        square("via2", centre, ring_y, 0.2)
        rect("met2", centre - 0.3, ring_y - 0.3, centre + 0.3, ring_y + 0.3)
        square("via1", centre, ring_y, 0.15)
        rect("met4", min(centre, net_x - 0.3), low + join - 0.3, max(centre, net_x + 0.3), low + join + 0.3)
        square("via3", net_x, low + join, 0.2)


# Tie a ring to the tracks of its net that cross its right side
def tie_ring(channels, x, net):
    for channel in channels:
        for i, name in enumerate(channel.nets):
            if name == net and i in channel.span:
                vias("via1", x, channel.y[i], net)


def build():
    pmos_channels, pmos_end, drains = pmos_rows()
    ring_y = pmos_channels[-1].top + 1.4
    nmos_channels, nmos_end, nmos_top, joins = nmos_rows(ring_y, drains["ready"], pmos_end)
    pair_channels, pair_ring, pair_tie = input_pair(nmos_top + 2.5, nmos_end / 2)
    channels = pmos_channels + nmos_channels + pair_channels
    for channel in channels:
        channel.shield()
    tie_ring(nmos_channels, nmos_end + 1.2, "vss")
    tie_ring(pair_channels, pair_ring, "cs")

    # join the local nets on their straps
    for net, x in (drains | joins).items():
        strap(channels, net, x)

    # place the latch and timer capacitors left of their straps and the phase one right of its own
    above = pmos_channels[-1]
    ready, timer, phase = drains["ready"], drains["timer"], drains["phase"]
    local_capacitors(above.y[above.nets.index("pbias") + 1] + 0.8, ring_y, [
        (ready - 1.8 - SIDES["ready"], SIDES["ready"], ready, SIDES["ready"] / 2),
        (timer - 1.8 - SIDES["timer"], SIDES["timer"], timer, SIDES["timer"] / 2),
        (phase + 1.8, SIDES["phase"], phase, SIDES["phase"] / 2),
    ], list(drains.values()))
    wires, passives_end = passives()
    spine = max(pmos_end, nmos_end, passives_end) + 4.0

    # place the pbias kick capacitor under the rows, next to its buses
    wires += bused_mim(spine - SIDES["kick"] - 4.0, -18.0, SIDES["kick"], "pbias", "run_b")
    buses(channels, wires + [pair_tie], spine)


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hulra_core.gds")
    build()
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    box = top.dbbox()
    print(f"wrote {target}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
