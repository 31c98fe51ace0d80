"""Matching checks on the drawn core."""

import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "hulra_core.gds"
SCRIPT = ROOT / "layout" / "hulra_core.py"
PLANTED = ROOT / "tests" / "cases" / "dummy_island.patch"
GRID = 0.005

# spread allowed in a device's mean edge stress term, 1/(sa + L/2) + 1/(sb + L/2), per um
STRESS_SPREAD = 0.1

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "res": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "capm": (89, 44),
}
TEXTS = {"poly": (66, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


@dataclass(eq=False)
class Gate:
    kind: str
    box: db.DBox
    net: int
    name: str
    sides: set = field(default_factory=set)
    sa: float = None
    sb: float = None

    @property
    def area(self):
        return self.box.area()

    @property
    def dummy(self):
        """Gate, source and drain on one net, which LVS drops."""
        return self.sides == {self.net}

    @property
    def size(self):
        return round(self.box.height(), 3), round(self.box.width(), 3)

    @property
    def stress(self):
        half = self.box.width() / 2
        return 1 / (self.sa + half) + 1 / (self.sb + half)


def region(layout, name):
    cell = layout.top_cell()
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def trace(layout):
    """Return every gate with the net of its poly and the nets of the diffusion either side."""
    cell = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    drawn = {name: l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name) for name in LAYERS}

    # leave out resistor bodies and the via3 over MIMs, which would short their terminals
    conductors = {
        "poly": drawn["poly"] - drawn["res"],
        "psd": (drawn["diff"] & drawn["psdm"]) - drawn["poly"],
        "nsd": (drawn["diff"] & drawn["nsdm"]) - drawn["poly"],
        "via3": drawn["via3"] - drawn["capm"],
    }
    for name, shapes in conductors.items():
        l2n.register(shapes, f"{name}_wire")
    layer = {name: conductors.get(name, shapes) for name, shapes in drawn.items()} | conductors
    stack = ["licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]
    for name in ["psd", "nsd", "tap", "poly", "nwell"] + stack:
        l2n.connect(layer[name])
    for name in ("psd", "nsd", "tap", "poly"):
        l2n.connect(layer[name], layer["licon"])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(layer[lower], layer[upper])
    l2n.connect(layer["nwell"], layer["tap"])
    for name, (number, datatype) in TEXTS.items():
        l2n.connect(layer[name], l2n.make_text_layer(layout.layer(number, datatype), f"{name}_text"))
    l2n.extract_netlist()

    # probe each gate's poly and the diffusion just beyond its edges
    gates = []
    diff, poly, lvtn = region(layout, "diff"), region(layout, "poly"), region(layout, "lvtn")
    diff.merge()
    kinds = {
        "lvt": (diff & region(layout, "psdm") & poly & lvtn, "psd"),
        "p": ((diff & region(layout, "psdm") & poly) - lvtn, "psd"),
        "n": (diff & region(layout, "nsdm") & poly, "nsd"),
    }
    for kind, (shapes, sd) in kinds.items():
        for polygon in shapes.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            net = l2n.probe_net(layer["poly"], box.center())
            gate = Gate(kind, box, net.cluster_id, net.name or "")
            step = 0.05
            for point in (db.DPoint(box.left - step, box.center().y), db.DPoint(box.right + step, box.center().y),
                          db.DPoint(box.center().x, box.bottom - step), db.DPoint(box.center().x, box.top + step)):
                found = l2n.probe_net(layer[sd], point)
                if found is not None:
                    gate.sides.add(found.cluster_id)
            gate.sa, gate.sb = edges(diff, polygon.bbox(), layout.dbu)
            gates.append(gate)
    return gates


def edges(diff, gate, dbu):
    """Return the distances from a gate to the left and right ends of its diffusion, along the channel."""
    line = db.Region(db.Box(gate.left - 10**6, gate.center().y - 1, gate.right + 10**6, gate.center().y + 1))
    for piece in (line & diff).each_merged():
        span = piece.bbox()
        if span.left <= gate.left and span.right >= gate.right:
            return (gate.left - span.left) * dbu, (span.right - gate.right) * dbu
    return None, None


def centroid(gates):
    area = sum(g.area for g in gates)
    return (sum(g.area * g.box.center().x for g in gates) / area,
            sum(g.area * g.box.center().y for g in gates) / area)


def check_common_centroid(gates):
    """Require the pair's inp and inn gate areas to share one centroid."""
    sides = {name: [g for g in gates if g.kind == "lvt" and g.name == name] for name in ("inp", "inn")}
    for name, found in sides.items():
        assert found, f"no lvt gate is connected to {name}"
    centres = {name: centroid(found) for name, found in sides.items()}
    print(f"pair centroids: inp at {centres['inp'][0]:.4f}, {centres['inp'][1]:.4f} um, "
          f"inn at {centres['inn'][0]:.4f}, {centres['inn'][1]:.4f} um")
    for axis in (0, 1):
        assert abs(centres["inp"][axis] - centres["inn"][axis]) <= GRID, "the pair sides have different centroids"


def ahead(gate, other, direction):
    dx, dy = direction
    if dx:
        overlap = other.box.bottom < gate.box.top and other.box.top > gate.box.bottom
        beyond = other.box.left >= gate.box.right if dx > 0 else other.box.right <= gate.box.left
        return overlap and beyond, abs(other.box.center().x - gate.box.center().x)
    overlap = other.box.left < gate.box.right and other.box.right > gate.box.left
    beyond = other.box.bottom >= gate.box.top if dy > 0 else other.box.top <= gate.box.bottom
    return overlap and beyond, abs(other.box.center().y - gate.box.center().y)


def unflanked(group, gates, dummies, directions):
    """Return the gates of a group whose first outside neighbour in a direction is no dummy."""
    missing = []
    for gate in group:
        for direction in directions:
            found = [(distance, other) for other in gates if other is not gate
                     for near, distance in [ahead(gate, other, direction)] if near]
            outside = [other for _, other in sorted(found, key=lambda item: item[0]) if other not in group]
            if not outside or outside[0] not in dummies:
                missing.append((gate.box, direction))
    return missing


@pytest.fixture(scope="module")
def core():
    if not GDS.exists():
        pytest.fail(f"{GDS.relative_to(ROOT)} is missing: run make layout first")
    print(f"reading {GDS.relative_to(ROOT)}")
    layout = db.Layout()
    layout.read(str(GDS))
    gates = trace(layout)
    print(f"traced {len(gates)} gates")
    return gates


def test_pair_sides_share_one_centroid(core):
    check_common_centroid(core)


def matched_groups(gates):
    """Return the matched groups of the core by name, each without its dummies."""
    pair = [g for g in gates if g.kind == "lvt" and g.name in ("inp", "inn")]
    assert pair, "no lvt gate is connected to inp or inn"
    cs = set.intersection(*(g.sides for g in pair))
    assert len(cs) == 1, "the pair has no single common source"
    d1 = set.union(*(g.sides for g in pair if g.name == "inn")) - cs
    assert len(d1) == 1, "the inn side has no single drain"
    tail = [g for g in gates if g.kind == "p" and g.sides & cs]
    pbias = {g.net for g in tail}
    assert len(pbias) == 1, "the tail units have no single gate net"
    unit = {g.size for g in tail}
    assert len(unit) == 1, "the tail units differ in size"
    drain_pbias = [g.net for g in gates if g.kind == "n" and not g.dummy and g.sides & pbias]
    nbias = max(set(drain_pbias), key=drain_pbias.count)
    return {
        "input pair": pair,
        "mirror load": [g for g in gates if g.kind == "n" and g.net in d1 and not g.dummy],
        "bias NMOS": [g for g in gates if g.kind == "n" and g.net == nbias and not g.dummy],
        "pbias units": [g for g in gates if g.kind == "p" and g.net in pbias and g.size in unit and not g.dummy],
    }


def stress_spread(name, group):
    """Return the spread of the devices' mean stress terms in a group, a device being its
    fingers with one gate net and one pair of diffusion nets."""
    devices = {}
    for gate in group:
        assert gate.sa is not None, f"{name}: the gate at {gate.box} has no diffusion edge along its channel"
        devices.setdefault((gate.net, frozenset(gate.sides)), []).append(gate)
    means = sorted(sum(g.stress for g in fingers) / len(fingers) for fingers in devices.values())
    terms = ", ".join(f"{mean:.3f}" for mean in means)
    print(f"{name}: {len(group)} fingers in {len(devices)} devices, mean stress terms {terms} per um")
    return means[-1] - means[0]


def check_stress(gates):
    """Require every matched group's devices to see the same mean edge stress."""
    for name, group in matched_groups(gates).items():
        assert group, f"no {name} gates were found"
        spread = stress_spread(name, group)
        assert spread <= STRESS_SPREAD, \
            f"{name}: mean stress terms spread {spread:.3f} per um, over {STRESS_SPREAD}"


def test_dummies_flank_every_matched_row(core):
    dummies = {g for g in core if g.dummy}
    print(f"found {len(dummies)} dummy gates")
    directions = {"input pair": [(-1, 0), (1, 0), (0, -1), (0, 1)]}
    for name, group in matched_groups(core).items():
        assert group, f"no {name} gates were found"
        missing = unflanked(group, core, dummies, directions.get(name, [(-1, 0), (1, 0)]))
        print(f"{name}: {len(group)} gates, {len(missing)} without a dummy beyond them")
        assert not missing, f"{name} lacks dummies at {missing[:4]}"


def test_matched_fingers_see_equal_edge_stress(core):
    check_stress(core)


def test_check_rejects_a_dummy_on_its_own_island(tmp_path):
    print(f"applying {PLANTED.relative_to(ROOT)} to a copy of {SCRIPT.relative_to(ROOT)}")
    copy = tmp_path / "layout" / SCRIPT.name
    copy.parent.mkdir()
    copy.write_text(SCRIPT.read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(PLANTED)], cwd=tmp_path, check=True, timeout=60)
    gds = tmp_path / "planted.gds"
    drawn = subprocess.run([sys.executable, str(copy), str(gds)], capture_output=True, text=True, timeout=300)
    assert drawn.returncode == 0, f"the patched script failed:\n{drawn.stderr}"
    print(drawn.stdout.strip())
    layout = db.Layout()
    layout.read(str(gds))
    with pytest.raises(AssertionError, match="mean stress terms spread"):
        check_stress(trace(layout))


def made_up_pair(rows):
    """Draw four lvt gates labelled on their poly, one string of A (inn) and B (inp) a row."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")

    def box(name, x0, y0, x1, y1):
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))

    for r, line in enumerate(rows):
        y = 4.0 * r
        box("diff", 0, y, 3.0, y + 2.0)
        for name in ("psdm", "lvtn", "nwell"):
            box(name, -0.5, y - 0.5, 3.5, y + 2.5)
        for k, half in enumerate(line):
            x = 0.5 + 1.5 * k
            box("poly", x, y - 0.2, x + 0.5, y + 2.2)
            label = db.DText("inn" if half == "A" else "inp", db.DTrans(db.DVector(x + 0.25, y + 1.0)))
            cell.shapes(layout.layer(*TEXTS["poly"])).insert(label)
    return layout


def test_check_rejects_a_pair_without_common_centroid():
    print("tracing A B over B A, then A A over B B")
    check_common_centroid(trace(made_up_pair(["AB", "BA"])))
    with pytest.raises(AssertionError, match="different centroids"):
        check_common_centroid(trace(made_up_pair(["AA", "BB"])))
