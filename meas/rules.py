# ==============================================================================
# rules.py -- polygon work for rules.tcl
# ==============================================================================

import argparse
import math
import sys

import klayout.db as db


# ------------------------------------------------------------------------------
# Layout access
# ------------------------------------------------------------------------------

def open_cell(path, name):
    layout = db.Layout()
    layout.read(path)
    if not layout.has_cell(name):
        raise SystemExit(f"rules.py: no cell {name} in {path}")
    return layout, layout.cell(name)


def region(layout, cell, spec):
    number, datatype = (int(part) for part in spec.split("/"))
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

# Inscribed polygon, so a grown tie falls short of the true disc and the
# distance found errs high, by under 1 nm at 20 um after rounding to the grid.
def disc(radius, corners=512):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / corners)),
                       round(radius * math.sin(2 * math.pi * k / corners)))
              for k in range(corners)]
    return db.Polygon(points)


# Ties grown by a disc, built as the ties plus a band along every edge and a
# disc on every vertex. KLayout's own minkowski_sum gives the same region but
# takes about 50 times as long on a tie ring with a hole.
def grown(ties, radius):
    shape = disc(radius)
    parts = ties.dup()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            length = math.hypot(edge.dx(), edge.dy())
            nx = -edge.dy() / length * radius
            ny = edge.dx() / length * radius
            corners = [(edge.p1, 1), (edge.p2, 1), (edge.p2, -1), (edge.p1, -1)]
            parts.insert(db.Polygon([db.Point(round(point.x + side * nx),
                                              round(point.y + side * ny))
                                     for point, side in corners]))
            parts.insert(shape.moved(edge.p1.x, edge.p1.y))
    parts.merge()
    return parts


def covered(nplus, ties, radius):
    return (nplus - grown(ties, radius)).is_empty()


def latchup(layout, cell, layers):
    activ, psd, nsd_block, nwell, pwell_block, digisub = (
        region(layout, cell, spec) for spec in layers)

    extent = db.Region(cell.bbox())
    digisub_gap = digisub - digisub.sized(-1)
    pwell = extent - pwell_block - nwell - digisub_gap
    nplus = (activ - (psd + nsd_block)) & pwell
    ties = activ & psd & pwell

    counts = (nplus.count(), ties.count(), activ.count())
    if nplus.is_empty() or ties.is_empty():
        return (None, None, None) + counts

    # Bisection on the radius of the grown ties, to half a database unit
    box = nplus.bbox() + ties.bbox()
    low = 0.0
    high = math.hypot(box.width(), box.height()) + 1.0
    for _ in range(64):
        if high - low < 0.5:
            break
        middle = (low + high) / 2
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle

    # What is left uncovered just short of the worst radius marks the spot
    left = nplus - grown(ties, low)
    spot = next(left.each()).bbox().center() if not left.is_empty() else None
    x = None if spot is None else spot.x * layout.dbu
    y = None if spot is None else spot.y * layout.dbu
    return (high * layout.dbu, x, y) + counts


# ------------------------------------------------------------------------------
# Space beside a wide line
# ------------------------------------------------------------------------------

# Line through an edge as an integer key, and the edge's span along it
def line(edge):
    step = math.gcd(abs(edge.dx()), abs(edge.dy()))
    ux, uy = edge.dx() // step, edge.dy() // step
    if ux < 0 or (ux == 0 and uy < 0):
        ux, uy = -ux, -uy
    offset = ux * edge.p1.y - uy * edge.p1.x
    ends = sorted(point.x * ux + point.y * uy for point in (edge.p1, edge.p2))
    return (ux, uy, offset), ends, math.hypot(ux, uy)


# Parts of the metal outline that bound a wide part, by line
def wide_sides(metal, wide):
    sides = {}
    for edge in (wide.edges() & metal.edges()).each():
        key, ends, _ = line(edge)
        sides.setdefault(key, []).append(ends)
    return sides


# Longest run of the wide parts of edge facing other, in database units
def wide_run(edge, other, sides):
    key, (low, high), norm = line(edge)
    ux, uy = key[0], key[1]
    facing = sorted(point.x * ux + point.y * uy for point in (other.p1, other.p2))
    longest = 0.0
    for start, end in sides.get(key, []):
        overlap = min(high, end, facing[1]) - max(low, start, facing[0])
        longest = max(longest, overlap / norm)
    return longest


# Spaces come from one space check on the merged metal, so a notch inside a
# polygon counts as well as a gap between polygons. A separation check of the
# metal against its own wide part does not report such notches.
def wide_space(layout, cell, spec, rules, reach):
    metal = region(layout, cell, spec)
    smallest = None
    markers = db.Region()
    window = round((max(space for _, _, space in rules) + reach) / layout.dbu)
    pairs = list(metal.space_check(window, False, db.Metrics.Projection).each())
    for width, run, space in rules:
        half = round(width / layout.dbu / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        sides = wide_sides(metal, wide)
        limit = round(space / layout.dbu)
        shortest = round(run / layout.dbu)
        for pair in pairs:
            length = max(wide_run(pair.first, pair.second, sides),
                         wide_run(pair.second, pair.first, sides))
            if length <= shortest:
                continue
            distance = pair.distance()
            if smallest is None or distance < smallest:
                smallest = distance
            if distance < limit:
                markers.insert(pair.polygon(0))
    markers.merge()
    found = None if smallest is None else smallest * layout.dbu
    return found, markers.count(), metal.count()


# ------------------------------------------------------------------------------
# Rail contacts of the tie networks
# ------------------------------------------------------------------------------

# A tie network is one merged Metal1 polygon on the contacts of a P+ tie
# outside the n-well or an N+ tie inside it. Via1 cuts on it within 0.6 um of
# each other form one contact, which counts when its Metal2, Via2, Metal3 and
# Via3 lead up to Metal4.
def rail_contacts(layout, cell, layers):
    activ, psd, nwell, cont, metal1, via1, metal2, via2, metal3, via3, metal4 = (
        region(layout, cell, spec) for spec in layers)
    if activ.is_empty():
        return None
    cluster = round(0.3 / layout.dbu)
    found = []
    for kind, tie in (("p", (activ & psd) - nwell), ("n", (activ & nwell) - psd)):
        contacts = cont.interacting(tie)
        nets = sorted(metal1.interacting(contacts).each(),
                      key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
        for polygon in nets:
            cuts = via1.interacting(db.Region(polygon))
            count = 0
            for group in cuts.sized(cluster).merged().each():
                level = cuts.interacting(db.Region(group))
                for cut, metal in ((via2, metal2), (via3, metal3)):
                    level = cut.interacting(metal.interacting(level))
                if not metal4.interacting(level).is_empty():
                    count += 1
            box = polygon.bbox()
            found.append((kind, count, box.left * layout.dbu, box.bottom * layout.dbu))
    return found


# ------------------------------------------------------------------------------
# Density over the cell outline
# ------------------------------------------------------------------------------

def density(layout, cell, specs):
    outline = cell.bbox()
    if outline.empty() or outline.area() == 0:
        return None
    window = db.Region(outline)
    return [100.0 * (region(layout, cell, spec) & window).area() / outline.area()
            for spec in specs]


# Texts placed below the top cell, such as the device generators' own,
# counted once for every placement
def stray_texts(layout, cell):
    count = 0
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        shapes.min_depth = 1
        count += sum(1 for _ in shapes.each())
    return count


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def figure(value):
    return "none" if value is None else f"{value:.4f}"


def main():
    parser = argparse.ArgumentParser(prog="rules.py")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lub", nargs=6, metavar="L/D")
    parser.add_argument("--wide", nargs="+", action="append", default=[],
                        metavar="NAME L/D WIDTH:RUN:SPACE")
    parser.add_argument("--reach", type=float, default=1.0)
    parser.add_argument("--ties", nargs=11, metavar="L/D")
    parser.add_argument("--density", nargs="+", metavar="NAME=L/D")
    parser.add_argument("--labels", action="store_true")
    options = parser.parse_args()

    layout, cell = open_cell(options.gds, options.cell)

    if options.lub:
        worst, x, y, nplus, ties, activ = latchup(layout, cell, options.lub)
        print(f"lub {figure(worst)} {figure(x)} {figure(y)} {nplus} {ties} {activ}")

    for job in options.wide:
        name, spec = job[0], job[1]
        rules = [tuple(float(part) for part in text.split(":")) for text in job[2:]]
        smallest, violations, polygons = wide_space(layout, cell, spec, rules, options.reach)
        print(f"wide {name} {figure(smallest)} {violations} {polygons}")

    if options.ties:
        found = rail_contacts(layout, cell, options.ties)
        if found is None:
            print("ties none")
        for kind, count, x, y in found or []:
            print(f"ties {kind} {count} {x:.3f} {y:.3f}")

    if options.density:
        names = [item.split("=")[0] for item in options.density]
        figures = density(layout, cell, [item.split("=")[1] for item in options.density])
        if figures is None:
            print("density none")
        for name, value in zip(names, figures or []):
            print(f"density {name} {value:.4f}")

    if options.labels:
        print(f"labels {stray_texts(layout, cell)}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        sys.exit(f"rules.py: {error}")
