import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from layout import rings  # noqa: E402


def um(value):
    return int(round(value * 1000))


# A rectangular tap ring with li on its centreline and contacts every 0.36 um; skip names the
# side and layer pairs left out.
def ring(cell, layout, box, implant, skip):
    x0, y0, x1, y1 = box
    sides = {"bottom": (x0, y0, x1, y0), "top": (x0, y1, x1, y1), "left": (x0, y0, x0, y1), "right": (x1, y0, x1, y1)}
    for name, (a, b, c, d) in sides.items():
        for layer, spec, half in (("tap", rings.TAP, 0.185), ("implant", implant, 0.31),
                                  ("li", rings.LI, 0.085), ("met1", rings.MET1, 0.115)):
            if (name, layer) not in skip:
                cell.shapes(layout.layer(*spec)).insert(db.Box(um(a - half), um(b - half), um(c + half), um(d + half)))
        for layer, spec in (("licon", rings.LICON), ("mcon", rings.MCON)):
            if (name, layer) in skip:
                continue
            length = max(c - a, d - b)
            for k in range(int((length - 0.6) / 0.36) + 1):
                t = 0.3 + k * 0.36
                x, y = (a + t, b) if d == b else (a, b + t)
                cell.shapes(layout.layer(*spec)).insert(db.Box(um(x - 0.085), um(y - 0.085), um(x + 0.085), um(y + 0.085)))


# options: RING:SIDE:LAYER drops one layer of one side (RING substrate or dnwell), no_dnwell, no_label
def main(path, *options):
    skip = {"substrate": set(), "dnwell": set()}
    for option in options:
        if option.count(":") == 2:
            which, side, layer = option.split(":")
            skip[which].add((side, layer))
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    if "no_dnwell" not in options:
        cell.shapes(layout.layer(*rings.DNWELL)).insert(db.Box(um(2.0), um(2.0), um(18.0), um(14.0)))
        ring(cell, layout, (1.97, 1.97, 18.03, 14.03), rings.NSDM, skip["dnwell"])
        cell.shapes(layout.layer(*rings.VIA1)).insert(db.Box(um(17.9), um(3.0), um(18.16), um(3.26)))
    ring(cell, layout, (-2.0, -2.0, 22.0, 18.0), rings.PSDM, skip["substrate"])
    if "no_label" not in options:
        cell.shapes(layout.layer(*rings.MET1_LABEL)).insert(db.Text("VSUB", db.Trans(db.Point(um(4.0), um(18.0)))))
    layout.write(path)


if __name__ == "__main__":
    main(*sys.argv[1:])
