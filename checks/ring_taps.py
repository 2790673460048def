#!/usr/bin/env python3
import math
import os
import re
import sys

import klayout.db as db

from tile_layout import LayoutError, match_netlist, read_text, read_tile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONSTANTS = os.path.join(ROOT, "tiles", "constants.tcl")
USAGE = "usage: ring_taps.py [--constants FILE] [--netlist FILE] GDS [GDS ...]"
PREFIX = "sram11t_"

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
          "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
          "met5": (72, 20)}
METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]
VIAS = ["mcon", "via", "via2", "via3", "via4"]      # VIAS[i] joins METALS[i] to METALS[i + 1]
TEXT_DATATYPES = (5, 16)                            # label and pin
RING_LAYERS = ["tap", "li1", "met1"]

BITCELL = "sram11t_cell"
DUMMIES = ("sram_dummy_row", "sram_dummy_col")
STRAP = "sram_tap"

TAP_LIMIT_UM = 12.0
MARGIN_UM = 2.0
SNAP_UM = 0.005


class CheckError(LayoutError):
    pass


# INPUT

def parse_arguments(argv):
    paths = []
    options = {"--constants": CONSTANTS, "--netlist": None}
    index = 0
    while index < len(argv):
        argument = argv[index]
        if argument in options:
            if index + 1 == len(argv):
                raise CheckError(f"{argument} needs a file ({USAGE})")
            options[argument] = argv[index + 1]
            index += 2
            continue
        if argument.startswith("-"):
            raise CheckError(f"unknown argument '{argument}' ({USAGE})")
        paths.append(argument)
        index += 1
    if not paths:
        raise CheckError(f"no GDS given ({USAGE})")
    return paths, options["--constants"], options["--netlist"]


def read_strap_pitch(path):
    text = read_text(path)
    values = re.findall(r"^\s*set\s+strap_pitch\s+(\S+?)\s*(?:;\s*#.*)?$", text, re.MULTILINE)
    if not values:
        raise CheckError(f"{path}: no line 'set strap_pitch N'")
    if len(values) > 1:
        raise CheckError(f"{path}: strap_pitch is set {len(values)} times")
    if not re.fullmatch(r"[1-9]\d*", values[0]):
        raise CheckError(f"{path}: strap_pitch '{values[0]}' is not a positive integer")
    return int(values[0])


def flat_regions(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return regions


def vss_texts(layout, top):
    # Each VSS text with its metal, its position in the top cell and the
    # cell that holds it.
    texts = []
    for metal in METALS:
        for datatype in TEXT_DATATYPES:
            index = layout.find_layer(LAYERS[metal][0], datatype)
            if index is None:
                continue
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text() and shape.text_string == "VSS":
                    position = shape.text.transformed(shapes.trans()).trans.disp
                    texts.append((metal, db.Point(position.x, position.y), shapes.cell().name))
                shapes.next()
    return texts


# PLACES

def place(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def span(box, dbu):
    return f"{place(box.p1, dbu)} to {place(box.p2, dbu)}"


# RING

def ring_gap(layer, outside, dbu):
    pieces = list(layer.each())
    if not pieces:
        return "it has no shape at all"

    # The outline of the largest piece stands for the ring; the outside
    # crosses that outline only at a gap.
    outline = max(pieces, key=lambda polygon: polygon.bbox().area()).bbox()
    band = db.Region(outline) - db.Region(outline.enlarged(-1, -1))
    entries = list((outside & band).merged().each())
    if not entries:
        return "the gap lies off the outline of its largest piece"
    shown = ", ".join(span(entry.bbox(), dbu) for entry in entries[:3])
    more = f" and {len(entries) - 3} more" if len(entries) > 3 else ""
    return f"the outside enters at {shown}{more}"


def ring_open(regions, gates, tile, dbu):
    margin = round(MARGIN_UM / dbu)
    outer = tile.enlarged(margin, margin)
    frame = db.Region(outer) - db.Region(tile)

    notes = []
    count = 0
    for name in RING_LAYERS:
        complement = db.Region(outer) - regions[name]
        outside = complement.interacting(frame)
        reached = gates.interacting(outside)
        if reached.is_empty():
            continue
        count += 1
        gate = next(reached.each()).bbox().center()
        notes.append(f"{name} ring open: {ring_gap(regions[name], outside, dbu)}, "
                     f"and it reaches the gate at {place(gate, dbu)}")
    return count, notes


# VSS ON METAL

def vss_unjoined(layout, top, regions, dbu):
    texts = vss_texts(layout, top)
    port_texts = [text for text in texts if text[2] == top.name]
    if not port_texts:
        raise CheckError("no text VSS on a metal label or pin layer of the top cell")

    netlist = db.LayoutToNetlist(top.name, dbu)
    for name in METALS + VIAS:
        netlist.register(regions[name], name)
        netlist.connect(regions[name])
    for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
        netlist.connect(regions[lower], regions[via])
        netlist.connect(regions[via], regions[upper])

    # Contacts are clipped to li1, so that a contact under two li1 pieces
    # joins neither to the other.
    contacts = (regions["licon"] & (regions["tap"] - regions["nwell"])) & regions["li1"]
    netlist.register(contacts, "ptap_contact")
    netlist.connect(contacts)
    netlist.connect(regions["li1"], contacts)
    netlist.extract_netlist()

    reasons = {}
    nets = {}
    port_nets = []
    for metal, point, cell in texts:
        net = netlist.probe_net(regions[metal], point)
        if net is None:
            raise CheckError(f"text VSS at {place(point, dbu)} in cell {cell} lies on no {metal}")
        nets[net.cluster_id] = net
        reasons.setdefault(net.cluster_id, f"text VSS at {place(point, dbu)} in cell {cell}")
        if cell == top.name and net.cluster_id not in port_nets:
            port_nets.append(net.cluster_id)

    for net in netlist.netlist().top_circuit().each_net():
        found = netlist.shapes_of_net(net, contacts)
        if found.is_empty():
            continue
        nets[net.cluster_id] = net
        contact = next(found.each()).bbox().center()
        reasons.setdefault(net.cluster_id, f"p-tap contact at {place(contact, dbu)}")

    notes = []
    if len(port_nets) > 1:
        notes.append(f"the top cell's VSS texts lie on {len(port_nets)} metal nets")
    for identifier, net in nets.items():
        if identifier == port_nets[0]:
            continue
        extent = db.Box()
        for name in METALS:
            extent += netlist.shapes_of_net(net, regions[name]).bbox()
        notes.append(f"not joined to VSS on metal: the net at {span(extent, dbu)}, "
                     f"with the {reasons[identifier]}")
    return len(nets) - 1, notes


# TAP DISTANCE

def disk(radius, tolerance):
    # Regular polygon in a circle, its sides at most tolerance inside it,
    # lowest vertex first and counter-clockwise.
    sides = 8
    if radius > tolerance:
        sides = max(sides, math.ceil(math.pi / math.acos(1 - tolerance / radius)))
    sides = min(sides, 4096)
    angles = [2 * math.pi * step / sides - math.pi / 2 for step in range(sides)]
    return [(radius * math.cos(angle), radius * math.sin(angle)) for angle in angles], math.cos(math.pi / sides)


def swept(piece, corners):
    # Minkowski sum of a convex piece and a convex disk polygon: both
    # outlines counter-clockwise from their lowest point, edges merged by
    # angle.
    outline = [(point.x, point.y) for point in piece.each_point_hull()]
    doubled = sum((a[0] * b[1] - a[1] * b[0]) for a, b in zip(outline, outline[1:] + outline[:1]))
    if doubled < 0:
        outline.reverse()
    start = min(range(len(outline)), key=lambda index: (outline[index][1], outline[index][0]))
    outline = outline[start:] + outline[:start]

    first, second = outline + outline[:2], corners + corners[:2]
    count_first, count_second = len(outline), len(corners)
    points = []
    i = j = 0
    while i < count_first or j < count_second:
        points.append(db.Point(round(first[i][0] + second[j][0]), round(first[i][1] + second[j][1])))
        if i == count_first:
            j += 1
            continue
        if j == count_second:
            i += 1
            continue
        along_first = (first[i + 1][0] - first[i][0], first[i + 1][1] - first[i][1])
        along_second = (second[j + 1][0] - second[j][0], second[j + 1][1] - second[j][1])
        cross = along_first[0] * along_second[1] - along_first[1] * along_second[0]
        if cross >= 0:
            i += 1
        if cross <= 0:
            j += 1
    return db.Polygon(points)


def farthest(diffusion, taps):
    # Bisection on the radius of a disk swept around the taps, in dbu.
    # Diffusion covered at one radius stays covered at any larger one, so
    # each step keeps only what is left uncovered, and the taps near it.
    # The disk is a polygon inside the circle: covered diffusion lies within
    # the radius, and uncovered diffusion beyond the polygon's inner radius,
    # both to within the rounding of its corners to the grid.
    pieces = taps.decompose_convex_to_region()
    pieces.merged_semantics = False
    extent = diffusion.bbox() + taps.bbox()
    low, high = 0.0, 1.01 * math.hypot(extent.width(), extent.height()) + 2
    uncovered = diffusion
    while high - low > 0.5:
        middle = (low + high) / 2
        corners, inner = disk(middle, max(0.05, (high - low) / 16))
        reach = math.ceil(middle) + 1
        near = db.Region([polygon.bbox().enlarged(reach, reach) for polygon in uncovered.each()])
        reached = db.Region([swept(piece, corners) for piece in pieces.interacting(near).each()])
        left = uncovered - reached
        if left.is_empty():
            high = middle
        else:
            low = middle * inner
            uncovered = left
    return high, next(uncovered.each()).bbox().center()


def tap_distance(regions, dbu):
    nwell = regions["nwell"]
    diff = regions["diff"]
    tap = regions["tap"]

    groups = [("diffusion outside n-well", "p-tap", diff - nwell, tap - nwell)]
    for well in nwell.each():
        inside = db.Region(well)
        groups.append(("diffusion in n-well", "n-tap in its n-well", diff & inside, tap & inside))

    worst = None
    for kind, tap_kind, diffusion, taps in groups:
        if diffusion.is_empty():
            continue
        if taps.is_empty():
            corner = diffusion.bbox().p1
            raise CheckError(f"{kind} at {place(corner, dbu)} has no {tap_kind}")
        distance, point = farthest(diffusion, taps)
        if worst is None or distance > worst[0]:
            worst = (distance, point, kind, tap_kind)

    distance, point, kind, tap_kind = worst
    distance_um = distance * dbu
    notes = []
    if distance_um > TAP_LIMIT_UM:
        notes.append(f"{kind} at {place(point, dbu)} lies {distance_um:.3f} um from the nearest {tap_kind}, "
                     f"over the {TAP_LIMIT_UM:g} um limit")
    return distance_um, notes


# STRAP COLUMNS

def placements(top):
    found = {}
    for instance in top.each_inst():
        name = instance.cell.name
        box = instance.cell.bbox()
        for trans in instance.cell_inst.each_cplx_trans():
            found.setdefault(name, []).append(box.transformed(trans))
    return found


def columns(lefts, snap):
    # Left edges within one snap of the first edge of a column join it.
    groups = []
    for left in sorted(lefts):
        if groups and left - groups[-1][0] <= snap:
            groups[-1].append(left)
        else:
            groups.append([left])
    return groups


def covers(boxes, low, high):
    reached = low
    for box in sorted(boxes, key=lambda box: box.bottom):
        if box.bottom > reached:
            break
        reached = max(reached, box.top)
    return reached >= high


def strap_columns(top, strap_pitch, dbu):
    found = placements(top)
    bitcells = found.get(BITCELL, [])
    cells = bitcells + [box for name in DUMMIES for box in found.get(name, [])]
    if not bitcells:
        raise CheckError(f"no {BITCELL} instance in the top cell")
    snap = round(SNAP_UM / dbu)

    low = min(box.bottom for box in cells)
    high = max(box.top for box in cells)
    straps = []
    for group in columns([box.left for box in found.get(STRAP, [])], snap):
        boxes = [box for box in found[STRAP] if group[0] <= box.left <= group[-1]]
        if covers(boxes, low, high):
            straps.append(group[0])
    if not straps:
        raise CheckError(f"no strap column ({STRAP} instances that cover the array height)")

    cell_columns = [group[0] for group in columns([box.left for box in cells], snap)]
    last_real = columns([box.left for box in bitcells], snap)[-1][0]

    notes = []
    misses = 0
    pitch = 0
    for left, right in zip(straps, straps[1:]):
        between = sum(1 for column in cell_columns if left < column < right)
        pitch = max(pitch, right - left)
        if between != strap_pitch:
            misses += 1
            notes.append(f"strap columns at x {left * dbu:.3f} and {right * dbu:.3f} um have "
                         f"{between} cell columns between them, not {strap_pitch}")
    if straps[-1] <= last_real:
        misses += 1
        notes.append(f"no strap column right of the last bitcell column at x {last_real * dbu:.3f} um")
    return misses, pitch * dbu, len(straps), notes


# TILE

def check_tile(path, strap_pitch, netlist):
    layout, top = read_tile(path)
    dbu = layout.dbu
    tile = top.name[len(PREFIX):] if top.name.startswith(PREFIX) else top.name

    regions = flat_regions(layout, top)
    gates = (regions["poly"] & regions["diff"]).merged()
    if netlist is not None:
        match_netlist(layout, top, netlist, gates.count())
    if gates.is_empty():
        raise CheckError("no transistor (poly over diff)")

    open_count, ring_notes = ring_open(regions, gates, top.bbox(), dbu)
    unjoined, vss_notes = vss_unjoined(layout, top, regions, dbu)
    distance, tap_notes = tap_distance(regions, dbu)
    misses, pitch, count, strap_notes = strap_columns(top, strap_pitch, dbu)

    notes = [f"{tile}: {note}" for note in ring_notes + vss_notes + tap_notes + strap_notes]
    figures = [f"{tile}_ring_open = {open_count}",
               f"{tile}_vss_unjoined = {unjoined}",
               f"{tile}_tap_distance_um = {distance:.3f}",
               f"{tile}_strap_pitch_misses = {misses}",
               f"{tile}_strap_pitch_um = {pitch:.3f}",
               f"{tile}_strap_columns = {count}"]
    return notes, figures


# COMMAND LINE

def main(argv):
    try:
        paths, constants, netlist = parse_arguments(argv)
        strap_pitch = read_strap_pitch(constants)
    except LayoutError as error:
        print(f"ring_taps: {error}", file=sys.stderr)
        return 2

    # Every tile is measured even after one fails, and the run then fails.
    status = 0
    for path in paths:
        try:
            notes, figures = check_tile(path, strap_pitch, netlist)
        except LayoutError as error:
            print(f"ring_taps: {path}: {error}", file=sys.stderr)
            status = 2
            continue
        except Exception as error:
            reason = str(error).splitlines()[0] if str(error) else ""
            print(f"ring_taps: {path}: {type(error).__name__} {reason}", file=sys.stderr)
            status = 2
            continue
        print("\n".join(notes + figures))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
