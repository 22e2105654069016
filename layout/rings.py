import argparse
import sys

TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
DNWELL = (64, 18)

BAND_UM = 1.0          # depth of a side, inwards from the ring's outer edge
CORNER_UM = 0.6        # contacts stop short of the corners
COVERAGE = 0.95        # tap, li and met1 along a side
GAP_UM = 1.0           # largest gap in a contact row


class RingError(Exception):
    pass


# JUDGEMENT OF ONE SIDE
def covered(intervals, low, high):
    """Fraction of low..high covered by the union of the intervals."""
    total = 0.0
    reach = low
    for start, end in sorted(intervals):
        start, end = max(start, reach), min(end, high)
        if end > start:
            total += end - start
            reach = end
    return total / (high - low) if high > low else 0.0


def largest_gap(centres, low, high):
    points = [low] + sorted(c for c in centres if low <= c <= high) + [high]
    return max(b - a for a, b in zip(points, points[1:]))


def judge_side(side):
    """Faults of one ring side: a dict of its span, layer intervals and contact centres."""
    low, high = side["span"]
    faults = []
    for layer in ("tap", "li", "met1"):
        fraction = covered(side[layer], low, high)
        if fraction < COVERAGE:
            faults.append(f"{layer} covers {100 * fraction:.0f}%")
    for layer in ("licon", "mcon"):
        gap = largest_gap(side[layer], low + CORNER_UM, high - CORNER_UM)
        if gap > GAP_UM:
            faults.append(f"{layer} row has a gap of {gap:.2f} um")
    return faults


def judge(rings, deep_nwell=True):
    """Faults of every ring: name, loop count of its met1, label or via tie, and four sides."""
    faults = []
    if not any(r["kind"] == "substrate" for r in rings):
        faults.append("no substrate ring")
    wells = sum(r["kind"] == "deep n-well" for r in rings)
    if deep_nwell and not wells:
        faults.append("no deep n-well ring")
    if not deep_nwell and wells:
        faults.append(f"{wells} deep n-well ring(s) in a cell drawn without deep n-well")
    for ring in rings:
        name = ring["kind"]
        if ring["met1_pieces"] != 1:
            faults.append(f"{name} ring: its met1 is {ring['met1_pieces']} pieces, not one loop")
        if not ring["tied"]:
            faults.append(f"{name} ring: met1 is not tied ({ring['tie']})")
        for label in ("left", "right", "bottom", "top"):
            for fault in judge_side(ring["sides"][label]):
                faults.append(f"{name} ring, {label} side: {fault}")
    return faults


# GEOMETRY FROM THE GDS
def read_rings(path):
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RingError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path} has {len(tops)} top cells")
    top = tops[0]
    dbu = layout.dbu

    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    tap, psdm, nsdm = region(TAP), region(PSDM), region(NSDM)
    layers = {"tap": tap, "licon": region(LICON), "li": region(LI), "mcon": region(MCON), "met1": region(MET1)}
    via1 = region(VIA1)
    labels = []
    index = layout.find_layer(*MET1_LABEL)
    if index is not None:
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                labels.append((text.string, db.Point(text.x, text.y)))
            iterator.next()

    def closed(polygons):
        return [p for p in polygons.each() if p.holes() > 0]

    rings = []
    substrate = closed(tap & psdm)
    if substrate:
        outer = max(substrate, key=lambda p: p.bbox().area())
        rings.append(("substrate", outer, "VSUB"))
    for well in region(DNWELL).each():
        box = well.bbox()
        near = [p for p in closed(tap & nsdm)
                if all(abs(a - b) * dbu <= 1.0 for a, b in zip(
                    (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top),
                    (box.left, box.bottom, box.right, box.top)))]
        if near:
            rings.append(("deep n-well", near[0], None))

    if not region(DNWELL).is_empty() and not any(kind == "deep n-well" for kind, _, _ in rings):
        rings.append(("deep n-well", None, None))

    result = []
    band = int(round(BAND_UM / dbu))
    for kind, polygon, label in rings:
        if polygon is None:
            raise RingError("a deep n-well without a ring of n+ taps at its edge")
        box = polygon.bbox()
        ring_region = db.Region(polygon)
        metal = [p for p in layers["met1"].each() if not (db.Region(p) & ring_region).is_empty()]
        bands = {
            "left": db.Box(box.left, box.bottom, box.left + band, box.top),
            "right": db.Box(box.right - band, box.bottom, box.right, box.top),
            "bottom": db.Box(box.left, box.bottom, box.right, box.bottom + band),
            "top": db.Box(box.left, box.top - band, box.right, box.top),
        }
        sides = {}
        for name, strip in bands.items():
            vertical = name in ("left", "right")
            side = {"span": ((box.bottom if vertical else box.left) * dbu, (box.top if vertical else box.right) * dbu)}
            for layer, shapes in layers.items():
                if layer == "met1":
                    shapes = db.Region()
                    for piece in metal:
                        shapes.insert(piece)
                inside = shapes & db.Region(strip)
                if layer in ("licon", "mcon"):
                    side[layer] = [((b.center().y if vertical else b.center().x) * dbu) for b in
                                   (p.bbox() for p in inside.each())]
                else:
                    side[layer] = [((b.bottom if vertical else b.left) * dbu, (b.top if vertical else b.right) * dbu)
                                   for b in (p.bbox() for p in inside.each())]
            sides[name] = side
        metal_region = db.Region()
        for piece in metal:
            metal_region.insert(piece)
        if label is not None:
            tied = any(text == label and metal_region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count()
                       for text, point in labels)
            tie = f"no {label} label on it"
        else:
            tied = not (via1 & metal_region).is_empty()
            tie = "no via1 on it"
        result.append({"kind": kind, "met1_pieces": len(metal), "tied": tied, "tie": tie, "sides": sides})
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Metal 1 and contact rows on every side of a drawn block's tap rings")
    parser.add_argument("gds")
    parser.add_argument("--no-deep-nwell", action="store_true",
                        help="the cell has no deep n-well, so its substrate ring is the only ring")
    arguments = parser.parse_args(argv)
    try:
        rings = read_rings(arguments.gds)
    except (RingError, ImportError) as error:
        print(f"rings: FAIL: {error}")
        return 1
    faults = judge(rings, deep_nwell=not arguments.no_deep_nwell)
    for ring in rings:
        spans = ", ".join(f"{name} {side['span'][1] - side['span'][0]:.1f} um" for name, side in ring["sides"].items())
        print(f"rings: {ring['kind']} ring, met1 in {ring['met1_pieces']} piece(s), sides {spans}")
    for fault in faults:
        print(f"rings: FAIL: {fault}")
    if not faults:
        print("rings: every side of every ring carries tap, contact rows, li and met1")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
