import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20),
    "fillobsm1": (62, 24), "fillobsm2": (105, 52), "fillobsm3": (107, 24), "fillobsm4": (112, 4), "fillobsm5": (117, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
STACK = [("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met4", "via4", "met5")]
METALS = ("met1", "met2", "met3", "met4", "met5", "fillobsm1", "fillobsm2", "fillobsm3", "fillobsm4", "fillobsm5")

MIN_FINGERS = 6  # two dummies and two pairs, the smallest common-centroid row
ROWS = 3  # the core's two E-cell rows and node 2's E+ mirror
CENTROID_TOLERANCE = 0.01  # um
METAL_TOLERANCE = 0.05  # um2, or METAL_SHARE of the largest unit's area where that is more
METAL_SHARE = 0.01
PROBE = 0.005  # um beside a gate edge, inside the diffusion next to it


class MatchingError(Exception):
    """The layout could not be checked."""


@dataclass
class Finger:
    box: db.DBox
    gate: str
    left: str
    right: str

    @property
    def x(self):
        return self.box.center().x


@dataclass
class Row:
    name: str
    kind: str
    body: str
    box: db.DBox
    fingers: list


@dataclass
class Finding:
    row: str
    kind: str  # group, dummies, metal, finger
    text: str
    ok: bool
    value: float = 0.0  # centroid offset in um, or the worst metal spread in um2
    details: dict = field(default_factory=dict)


# EXTRACTION

def read(path):
    path = Path(path)
    if not path.is_file():
        raise MatchingError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchingError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MatchingError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def connectivity(layout, top):
    """Nets of the drawn wiring from diffusion to met5, named from the labels.

    Diffusion is cut by poly, so the two sides of a gate are separate nets. via3 over capm
    lands on the MIM top plate and elsewhere on met3, so it is split to keep the plate off met3.
    """
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    netlist.threads = 1
    regions = {name: netlist.make_layer(layout.layer(*LAYERS[name]), name) for name in LAYERS}
    regions["sd"] = regions["diff"] - regions["poly"]
    regions["via3_plate"] = regions["via3"] & regions["capm"]
    regions["via3_metal"] = regions["via3"] - regions["capm"]
    for name in ("sd", "via3_plate", "via3_metal"):
        netlist.register(regions[name], name)

    for name in ("sd", "tap", "poly", "li", "met1", "met2", "met3", "met4", "met5", "capm"):
        netlist.connect(regions[name])
    for name in ("sd", "tap", "poly", "li"):
        netlist.connect(regions["licon"], regions[name])
    for low, cut, high in STACK:
        netlist.connect(regions[low], regions[cut])
        netlist.connect(regions[cut], regions[high])
    netlist.connect(regions["met3"], regions["via3_metal"])
    netlist.connect(regions["via3_metal"], regions["met4"])
    netlist.connect(regions["capm"], regions["via3_plate"])
    netlist.connect(regions["via3_plate"], regions["met4"])
    for name, spec in LABELS.items():
        netlist.connect(regions[name], netlist.make_text_layer(layout.layer(*spec), f"{name}_label"))
    netlist.extract_netlist()

    def probe(name, x, y):
        net = netlist.probe_net(regions[name], db.DPoint(x, y))
        return net.expanded_name() if net is not None else "none"

    return probe


def inside_point(polygon, dbu):
    """A point inside a convex piece, in um."""
    points = list(polygon.each_point_hull())
    return sum(p.x for p in points) / len(points) * dbu, sum(p.y for p in points) / len(points) * dbu


def body_net(diffusion, kind, flat, probe, dbu):
    """The net of the taps in the row's own well: p-taps for an nfet, n-taps for a pfet."""
    taps = flat["tap"] & (flat["psdm"] if kind.startswith("nfet") else flat["nsdm"])
    if kind == "pfet":
        well = flat["nwell"].interacting(diffusion)
    elif kind == "nfet in isolated p-well":
        well = flat["dnwell"].interacting(diffusion)
    else:
        well = None
    taps = taps.inside(well) if well is not None else taps.outside(flat["dnwell"] + flat["nwell"])
    nets = {probe("tap", *inside_point(piece, dbu)) for piece in taps.decompose_convex_to_region().each()}
    if len(nets) != 1:
        box = diffusion.bbox().to_dtype(dbu)
        found = ", ".join(sorted(nets)) if nets else "none"
        raise MatchingError(f"the {kind} row at x = {box.center().x:.3f} um has body taps on {found}, expected one net")
    return nets.pop()


def find_rows(layout, top):
    """Every thin-oxide diffusion with at least MIN_FINGERS gates, top row first, then left to right."""
    dbu = layout.dbu
    flat = {name: db.Region(top.begin_shapes_rec(layout.layer(*spec))) for name, spec in LAYERS.items()}
    probe = connectivity(layout, top)
    gates = (flat["diff"] & flat["poly"]).merged().not_interacting(flat["hvi"])

    rows = []
    for diffusion in flat["diff"].merged().each():
        diffusion = db.Region(diffusion)
        fingers = gates.inside(diffusion)
        if fingers.count() < MIN_FINGERS:
            continue
        if not diffusion.inside(flat["nsdm"]).is_empty():
            kind = "nfet in isolated p-well" if not diffusion.inside(flat["dnwell"]).is_empty() else "nfet"
        elif not diffusion.inside(flat["psdm"]).is_empty():
            kind = "pfet"
        else:
            box = diffusion.bbox().to_dtype(dbu)
            raise MatchingError(f"the diffusion at x = {box.center().x:.3f} um has no single implant over it")
        body = body_net(diffusion, kind, flat, probe, dbu)

        found = []
        for gate in fingers.each():
            if not gate.is_box():
                point = gate.bbox().to_dtype(dbu).center()
                raise MatchingError(f"the gate at ({point.x:.3f}, {point.y:.3f}) um is not a rectangle")
            box = gate.bbox().to_dtype(dbu)
            middle = box.center().y
            found.append(Finger(box, probe("poly", box.center().x, middle),
                                probe("sd", box.left - PROBE, middle), probe("sd", box.right + PROBE, middle)))
        found.sort(key=lambda finger: finger.x)
        rows.append(Row(body, kind, body, diffusion.bbox().to_dtype(dbu), found))

    rows.sort(key=lambda row: (-round(row.box.center().y, 3), row.box.center().x))
    names = [row.body for row in rows]
    for row in rows:
        if names.count(row.body) > 1:
            row.name = f"{row.body} at x = {row.box.center().x:.3f}"
    return rows, flat


# CHECKS

def classify(row):
    """Dummies, units as (gate, drain) per finger, and findings for fingers that are neither."""
    roles, findings = [], []
    for finger in row.fingers:
        sides = (finger.left, finger.right)
        if finger.gate == row.body and sides == (row.body, row.body):
            roles.append("dummy")
        elif sides.count(row.body) == 1:
            roles.append((finger.gate, finger.right if finger.left == row.body else finger.left))
        else:
            roles.append(None)
            findings.append(Finding(row.name, "finger", f"{row.name} finger at x = {finger.x:.3f} um, gate {finger.gate}, "
                                    f"sides {finger.left} and {finger.right}, is neither a unit nor a shorted dummy", False))
    return roles, findings


def check_dummies(row):
    missing = []
    for side, finger in (("left", row.fingers[0]), ("right", row.fingers[-1])):
        if not (finger.gate == finger.left == finger.right == row.body):
            missing.append((side, finger))
    if not missing:
        return Finding(row.name, "dummies", f"{row.name} dummies: both end fingers shorted to {row.body}", True)
    text = ", ".join(f"{side} end finger at x = {finger.x:.3f} um has gate {finger.gate}, sides {finger.left} and "
                     f"{finger.right}" for side, finger in missing)
    return Finding(row.name, "dummies", f"{row.name} dummy missing: {text}", False,
                   details={"sides": [side for side, _ in missing]})


def check_groups(row, roles):
    active = [finger.x for finger, role in zip(row.fingers, roles) if isinstance(role, tuple)]
    if not active:
        return [Finding(row.name, "group", f"{row.name} has no matched units", False)]
    centre = (min(active) + max(active)) / 2
    groups = {}
    for finger, role in zip(row.fingers, roles):
        if isinstance(role, tuple):
            groups.setdefault(role, []).append(finger.x)

    findings = []
    for (gate, drain), xs in sorted(groups.items(), key=lambda item: min(item[1])):
        offset = round(sum(xs) / len(xs) - centre, 6) + 0.0
        mirrored = sorted(2 * centre - x for x in xs)
        symmetric = all(abs(a - b) <= CENTROID_TOLERANCE for a, b in zip(sorted(xs), mirrored))
        centred = abs(offset) <= CENTROID_TOLERANCE
        text = f"{row.name} gate {gate} drain {drain}: {len(xs)} fingers, centroid "
        text += f"{offset:+.3f} um from the centre" if centred else f"off centre by {offset:+.3f} um"
        text += ", symmetric" if symmetric else ", not symmetric"
        findings.append(Finding(row.name, "group", text, centred and symmetric, offset,
                                details={"gate": gate, "drain": drain, "fingers": len(xs), "symmetric": symmetric}))
    return findings


def units(row, roles):
    """Footprints of the units: runs of fingers of one group joined through their drains.

    Each spans from the middle of the diffusion left of its first gate to the middle of the
    diffusion right of its last, over the height of the diffusion.
    """
    edges = [row.box.left] + [edge for finger in row.fingers for edge in (finger.box.left, finger.box.right)]
    edges.append(row.box.right)
    middles = [(edges[2 * i] + edges[2 * i + 1]) / 2 for i in range(len(row.fingers) + 1)]
    found, start = [], None
    for i, role in enumerate(roles):
        if not isinstance(role, tuple):
            continue
        drain = role[1]
        if start is None:
            start = i
        joined = (i + 1 < len(roles) and roles[i + 1] == role and row.fingers[i].right == drain)
        if not joined:
            box = row.fingers[i].box
            found.append(db.DBox(middles[start], box.bottom, middles[i + 1], box.top))
            start = None
    return found


def check_metal(row, roles, flat, dbu):
    footprints = units(row, roles)
    if len(footprints) < 2:
        return Finding(row.name, "metal", f"{row.name} metal: fewer than two units to compare", False)
    widths = [box.width() for box in footprints]
    if max(widths) - min(widths) > 0.001:  # one database unit
        return Finding(row.name, "metal", f"{row.name} metal: units differ in width, {min(widths):.3f} to "
                       f"{max(widths):.3f} um", False)

    span = db.DBox(footprints[0].left, footprints[0].bottom, footprints[-1].right, footprints[-1].top)
    worst, parts, ok = None, [], True
    for name in METALS:
        metal = flat[name] & db.Region(span.to_itype(dbu))
        areas = [(metal & db.Region(box.to_itype(dbu))).area() * dbu * dbu for box in footprints]
        spread = max(areas) - min(areas)
        allowed = max(METAL_TOLERANCE, METAL_SHARE * max(areas))
        most, least = areas.index(max(areas)), areas.index(min(areas))
        if spread <= allowed:
            if max(areas) > 0:
                parts.append(f"{name} {max(areas):.3f}")
        else:
            ok = False
            parts.append(f"{name} {min(areas):.3f} to {max(areas):.3f} (most over the unit at x = "
                         f"{footprints[most].center().x:.3f} um, least at {footprints[least].center().x:.3f} um)")
        if worst is None or spread / allowed > worst[0]:
            worst = (spread / allowed, spread, name, footprints[most].center().x, footprints[least].center().x)
    text = (f"{row.name} metal over {len(footprints)} units of {widths[0]:.3f} x {footprints[0].height():.3f} um: "
            + (", ".join(parts) + " um2" if parts else "no metal") + ("" if ok else ", unequal metal"))
    return Finding(row.name, "metal", text, ok, worst[1],
                   details={"layer": worst[2], "most": worst[3], "least": worst[4], "units": len(footprints)})


def check(path, rows=ROWS):
    """Findings for every matched row of the layout; raises MatchingError when it cannot check."""
    layout, top = read(path)
    found, flat = find_rows(layout, top)
    if len(found) != rows:
        listed = ", ".join(f"{row.kind} on {row.body}" for row in found) or "none"
        raise MatchingError(f"{len(found)} matched rows of {MIN_FINGERS} or more fingers in {path} ({listed}), "
                            f"expected {rows}")

    findings = []
    for row in found:
        sizes = {(round(finger.box.height(), 3), round(finger.box.width(), 3)) for finger in row.fingers}
        if len(sizes) != 1:
            raise MatchingError(f"the row on {row.name} has fingers of {len(sizes)} sizes")
        width, length = sizes.pop()
        findings.append(Finding(row.name, "row", f"{row.name} row: {row.kind}, {len(row.fingers)} fingers W {width:g} "
                                f"L {length:g}, body and source on {row.body}", True,
                                details={"kind": row.kind, "fingers": len(row.fingers), "w": width, "l": length}))
        roles, misfits = classify(row)
        findings += misfits
        findings += check_groups(row, roles)
        findings.append(check_dummies(row))
        findings.append(check_metal(row, roles, flat, layout.dbu))
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spilda.matching")
    parser.add_argument("gds")
    parser.add_argument("--rows", type=int, default=ROWS, help="matched rows expected in the layout")
    args = parser.parse_args(argv)
    try:
        findings = check(args.gds, args.rows)
    except MatchingError as error:
        print(f"matching: cannot check: {error}")
        return 2
    for finding in findings:
        print(f"{finding.text}: {'pass' if finding.ok else 'MISS'}")
    misses = sum(not finding.ok for finding in findings)
    rows = sum(finding.kind == "row" for finding in findings)
    print(f"matching: {rows} rows, " + (f"{misses} misses" if misses else "pass"))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
