#!/usr/bin/env python3
# Latch-up and wide-metal spacing measurements

import argparse
import math
import sys

import gdstk
import numpy

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)

LATCHUP_UM = 20.0

# layer, name, width above which a line is wide, run above which the space applies, space
WIDE_RULES = [
    ((8, 0), "Metal1", 0.30, 1.0, 0.22),
    ((10, 0), "Metal2", 0.39, 1.0, 0.24),
    ((30, 0), "Metal3", 0.39, 1.0, 0.24),
    ((50, 0), "Metal4", 0.39, 1.0, 0.24),
    ((67, 0), "Metal5", 0.39, 1.0, 0.24),
    ((8, 0), "Metal1", 10.0, 10.0, 0.6),
    ((10, 0), "Metal2", 10.0, 10.0, 0.6),
    ((30, 0), "Metal3", 10.0, 10.0, 0.6),
    ((50, 0), "Metal4", 10.0, 10.0, 0.6),
    ((67, 0), "Metal5", 10.0, 10.0, 0.6),
    ((134, 0), "TopMetal2", 5.0, 50.0, 5.0),
]

# slack on every comparison, below the 1 nm database grid
SLACK = 1e-4
GRID = 0.001
PRECISION = 1e-6

# how far past each spacing limit neighbours are looked for, so that a pass prints its space
SEARCH = 1.0


class LayoutError(Exception):
    pass


def load(path):
    """Flatten the single top cell of a GDS into polygons by (layer, datatype)."""
    try:
        library = gdstk.read_gds(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    shapes = {}
    for polygon in tops[0].get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    if not shapes:
        raise LayoutError(f"{path}: the top cell {tops[0].name} holds no shapes")
    return tops[0].name, shapes


def merged(shapes, key):
    polygons = shapes.get(key, [])
    return gdstk.boolean(polygons, [], "or", precision=PRECISION) if polygons else []


def subtract(a, b):
    if not a:
        return []
    return gdstk.boolean(a, b, "not", precision=PRECISION) if b else a


def contains(polygon, points):
    inside = polygon.contain(*[tuple(p) for p in points])
    return numpy.atleast_1d(numpy.array(inside, dtype=bool))


def point_distances(points, polygon):
    """Distance from each point to a polygon (zero inside)."""
    vertices = polygon.points
    start = vertices
    end = numpy.roll(vertices, -1, axis=0)
    edge = end - start
    length2 = numpy.maximum((edge ** 2).sum(axis=1), 1e-18)
    relative = points[:, None, :] - start[None, :, :]
    t = numpy.clip((relative * edge[None]).sum(axis=2) / length2[None], 0.0, 1.0)
    nearest = start[None] + t[..., None] * edge[None]
    distance = numpy.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1)
    return numpy.where(contains(polygon, points), 0.0, distance)


def sample(polygon, step):
    """Vertices, points along the edges and a grid over the inside."""
    vertices = polygon.points
    points = [vertices]
    for a, b in zip(vertices, numpy.roll(vertices, -1, axis=0)):
        count = max(1, int(math.ceil(numpy.hypot(*(b - a)) / step)))
        points.append(a + numpy.outer(numpy.arange(count) / count, b - a))
    (x0, y0), (x1, y1) = polygon.bounding_box()
    xs = numpy.arange(x0, x1, step)
    ys = numpy.arange(y0, y1, step)
    if len(xs) and len(ys):
        grid = numpy.array([(x, y) for x in xs for y in ys])
        keep = contains(polygon, grid)
        if keep.any():
            points.append(grid[keep])
    return numpy.vstack(points)


def latchup(shapes):
    """Largest distance of any N+ point outside NWell from a substrate tie (P+ Activ outside
    NWell with no gate on it), with its place."""
    activ = merged(shapes, ACTIV)
    psd = merged(shapes, PSD)
    nwell = merged(shapes, NWELL)
    poly = merged(shapes, GATPOLY)
    nplus = subtract(subtract(activ, psd), nwell)
    ties = []
    if psd:
        ties = subtract(subtract(gdstk.boolean(activ, psd, "and", precision=PRECISION), nwell), poly)
    print(f"LU.b: {len(nplus)} N+ areas outside NWell, {len(ties)} substrate ties")

    worst = (0.0, None)
    for area in nplus:
        points = sample(area, 0.5)
        if ties:
            distance = numpy.min([point_distances(points, tie) for tie in ties], axis=0)
        else:
            distance = numpy.full(len(points), math.inf)
        index = int(numpy.argmax(distance))
        best, place = float(distance[index]), points[index]

        # refine around the farthest sample, since the farthest point can lie between samples
        step = 0.25
        while ties and step > GRID / 4:
            offsets = numpy.array([(dx, dy) for dx in (-step, 0, step) for dy in (-step, 0, step)])
            candidates = place + offsets
            inside = contains(area, candidates)
            candidates = candidates[inside]
            if len(candidates) == 0:
                step /= 2
                continue
            values = numpy.min([point_distances(candidates, tie) for tie in ties], axis=0)
            index = int(numpy.argmax(values))
            if values[index] > best + 1e-9:
                best, place = float(values[index]), candidates[index]
            else:
                step /= 2
        if best > worst[0] or worst[1] is None:
            worst = (best, place)
    return worst


def runs_beside(wide, others, space, run, vertical):
    """Find shapes within `space` of one pair of sides of a wide part, over more than `run` of
    parallel length; return (space found, run, place) for each."""
    found = []
    (x0, y0), (x1, y1) = wide.bounding_box()
    if vertical:
        zones = [((x0 - space, y0), (x0, y1)), ((x1, y0), (x1 + space, y1))]
    else:
        zones = [((x0, y0 - space), (x1, y0)), ((x0, y1), (x1, y1 + space))]
    for side, zone in enumerate(zones):
        box = gdstk.rectangle(*zone)
        for other in others:
            overlap = gdstk.boolean(box, other, "and", precision=PRECISION)
            if not overlap:
                continue
            corners = numpy.vstack([p.points for p in overlap])
            if vertical:
                parallel = corners[:, 1].max() - corners[:, 1].min()
                gap = (x0 - corners[:, 0].max()) if side == 0 else (corners[:, 0].min() - x1)
                place = (x0 if side == 0 else x1, corners[:, 1].mean())
            else:
                parallel = corners[:, 0].max() - corners[:, 0].min()
                gap = (y0 - corners[:, 1].max()) if side == 0 else (corners[:, 1].min() - y1)
                place = (corners[:, 0].mean(), y0 if side == 0 else y1)
            if parallel > run + SLACK:
                found.append((max(gap, 0.0), parallel, place))
    return found


def wide_parts(polygon, width):
    """Parts of a shape wider than `width`: where a square of width plus one grid step fits."""
    grow = (width + GRID) / 2
    core = gdstk.offset(polygon, -grow, join="miter", precision=PRECISION)
    return gdstk.offset(core, grow, join="miter", precision=PRECISION) if core else []


def wide_spacing(shapes, layer, width, run, space):
    """Least space beside a line wider than `width` over a run above `run`, and violations.
    Spaces are measured between separate merged shapes; a notch within one shape is left to the
    kit's deck."""
    polygons = merged(shapes, layer)
    least, violations = None, []
    for index, polygon in enumerate(polygons):
        others = polygons[:index] + polygons[index + 1:]
        if not others:
            continue
        for part in wide_parts(polygon, width):
            for vertical in (True, False):
                for gap, parallel, place in runs_beside(part, others, space + SEARCH, run, vertical):
                    if least is None or gap < least[0]:
                        least = (gap, place)
                    if gap < space - SLACK:
                        violations.append((gap, parallel, place))
    return least, violations


def measure(path):
    """Print every figure and violation; return the number of violations."""
    top, shapes = load(path)
    print(f"reading {path}, top cell {top}")
    failures = 0

    distance, place = latchup(shapes)
    if place is None:
        print("LU.b: no N+ area outside NWell")
    else:
        print(f"LU.b: worst distance {distance:.3f} um at ({place[0]:.3f}, {place[1]:.3f}),"
              f" limit {LATCHUP_UM} um")
        if distance > LATCHUP_UM + SLACK:
            print(f"violation LU.b: {distance:.3f} um from a substrate tie at"
                  f" ({place[0]:.3f}, {place[1]:.3f})")
            failures += 1

    for layer, name, width, run, space in WIDE_RULES:
        least, violations = wide_spacing(shapes, layer, width, run, space)
        rule = f"{name} wider than {width} um over {run} um"
        if least is None:
            print(f"{rule}: no wide line with a neighbour within {space + SEARCH} um")
        else:
            print(f"{rule}: least space {least[0]:.3f} um at ({least[1][0]:.3f}, {least[1][1]:.3f}),"
                  f" limit {space} um")
        for gap, parallel, where in violations:
            print(f"violation {rule}: space {gap:.3f} um over {parallel:.3f} um at"
                  f" ({where[0]:.3f}, {where[1]:.3f})")
        failures += len(violations)
    return failures


def main():
    parser = argparse.ArgumentParser(description="measure LU.b and wide-line spacing on a GDS")
    parser.add_argument("gds")
    args = parser.parse_args()
    try:
        failures = measure(args.gds)
    except LayoutError as error:
        print(f"error: {error}")
        return 2
    print(f"{failures} violations")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
