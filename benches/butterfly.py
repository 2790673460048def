#!/usr/bin/env python3
import argparse
import re
import sys
from collections import namedtuple

import numpy as np

ROOT2 = 2.0 ** 0.5
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NONFINITE = {"nan", "inf", "infinity"}
VALLEY = 1e-6                  # V of gap, below which a dip in the eye is rounding

# The Q=1 lobe is where LEFT lies above RIGHT along v, the Q=0 lobe below.
SIGN = {"q1": 1, "q0": -1}

Region = namedtuple("Region", "sign first stop passed closed")


class CurveError(Exception):
    pass


# INPUT

def read_curve(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CurveError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise CurveError(f"{path}: not a text file") from None

    points = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise CurveError(f"{path}:{number}: expected two numbers (v_in v_out), found {len(fields)}")
        for field in fields:
            if field.lower().lstrip("+-") in NONFINITE:
                raise CurveError(f"{path}:{number}: value '{field}' is not finite")
            if not NUMBER.fullmatch(field):
                raise CurveError(f"{path}:{number}: '{field}' is not a number")
        points.append((number, float(fields[0]), float(fields[1])))

    if not points:
        raise CurveError(f"{path}: no points")
    if len(points) < 3:
        raise CurveError(f"{path}: only {len(points)} points, at least 3 are needed")
    for before, after in zip(points, points[1:]):
        if after[1] <= before[1]:
            raise CurveError(f"{path}:{after[0]}: input {after[1]:g} V does not ascend from {before[1]:g} V")
    curve = np.array([point[1:] for point in points])
    if not np.all(np.isfinite(curve)):
        raise CurveError(f"{path}: value out of floating-point range")
    return curve


# ROTATION

def rotate(left, right):
    grid, left_v, right_v = rotated(left, right)
    return grid, left_v - right_v


def rotated(left, right):
    for name, curve in (("LEFT", left), ("RIGHT", right)):
        rising = np.flatnonzero(np.diff(curve[:, 1]) >= np.diff(curve[:, 0]))
        if rising.size:
            at = curve[rising[0] + 1, 0]
            raise CurveError(f"{name}: output rises as fast as the input near {at:g} V, "
                             "so the curve is not single-valued along the diagonal")

    # u runs from Q=1/NQ=0 towards Q=0/NQ=1, v across
    left_u = (left[:, 0] - left[:, 1]) / ROOT2
    left_v = (left[:, 0] + left[:, 1]) / ROOT2
    right_u = (right[::-1, 1] - right[::-1, 0]) / ROOT2
    right_v = (right[::-1, 1] + right[::-1, 0]) / ROOT2

    low = max(left_u[0], right_u[0])
    high = min(left_u[-1], right_u[-1])
    if high <= low:
        raise CurveError("the two curves share no range along the diagonal")

    # Every breakpoint of either curve is on the grid, so the gap is exact
    # between grid points and its extremes fall on them.
    grid = np.union1d(left_u, right_u)
    grid = grid[(grid >= low) & (grid <= high)]
    return grid, np.interp(grid, left_u, left_v), np.interp(grid, right_u, right_v)


# CROSSINGS AND LOBES

def split(grid, gap):
    tolerance = 1e-9 * (grid[-1] - grid[0])
    sign = np.where(gap > tolerance, 1, np.where(gap < -tolerance, -1, 0))
    if not sign.any():
        raise CurveError("the two curves coincide")

    breaks = np.flatnonzero(np.diff(sign)) + 1
    starts = np.r_[0, breaks]
    stops = np.r_[breaks, sign.size]

    # A run of zeros is one meeting point, whether the curves cross or touch there.
    crossings = []
    spans = []
    previous = 0
    for first, stop in zip(starts, stops):
        run = sign[first]
        if run == 0:
            crossings.append(grid[first:stop].mean())
        else:
            if previous:
                before = first - 1
                share = gap[before] / (gap[before] - gap[first])
                crossings.append(grid[before] + share * (grid[first] - grid[before]))
            spans.append((run, first, stop, len(crossings)))
        previous = run

    if not crossings:
        raise CurveError("the curves do not cross")

    regions = [Region(run, first, stop, passed, 0 < passed < len(crossings))
               for run, first, stop, passed in spans]
    return crossings, regions


def side(gap, region):
    return float(np.abs(gap[region.first:region.stop]).max()) / ROOT2


def survivor(grid, crossing):
    tolerance = 1e-6 * (grid[-1] - grid[0])
    if crossing < -tolerance:
        return "q1"
    if crossing > tolerance:
        return "q0"
    return None


def hold_margins(grid, gap):
    crossings, regions = split(grid, gap)
    count = len(crossings)

    # Each stored state owns only the lobe beside it. Under half-select a
    # cell pushed out of that lobe falls to a third stable point with Q near
    # NQ, so inner lenses count for neither state. A touch is a state held
    # with no margin and bounds a lobe as a crossing does, and a meeting point
    # on the diagonal holds neither state.
    sides = {"q1": 0.0, "q0": 0.0}
    closed = [region for region in regions if region.closed]
    if closed:
        ends = (("q1", closed[0], crossings[0]), ("q0", closed[-1], crossings[-1]))
        for state, region, crossing in ends:
            if region.sign == SIGN[state] and survivor(grid, crossing) == state:
                sides[state] = side(gap, region)

    if count == 1:
        kept = survivor(grid, crossings[0])
        lost = {"q1": "q0", "q0": "q1", None: "both"}[kept]
    else:
        empty = [state for state in ("q1", "q0") if sides[state] == 0]
        lost = "both" if len(empty) == 2 else empty[0] if empty else "none"

    return {"q1": sides["q1"], "q0": sides["q0"], "snm": min(sides.values()),
            "lost": lost, "crossings": count}


def flat_ends(curve, other, names):
    # An output a fraction of a mV past a rail can put a stable point just
    # past the other curve's sweep. Curves are flat beyond the rails, so each
    # end is held level out to one step past the other curve's outputs, and
    # an output further out than a step is no rail overshoot and fails.
    v_in, v_out = curve[:, 0], curve[:, 1]
    low, high = other[:, 1].min(), other[:, 1].max()
    before, after = v_in[1] - v_in[0], v_in[-1] - v_in[-2]
    if v_in[0] - low > before or high - v_in[-1] > after:
        raise CurveError(f"{names[1]}: output {low:g} to {high:g} V runs more than a step past "
                         f"the input sweep of {names[0]} ({v_in[0]:g} to {v_in[-1]:g} V)")

    head = [(low - before, v_out[0])] if low < v_in[0] else []
    tail = [(high + after, v_out[-1])] if high > v_in[-1] else []
    return np.vstack([*head, curve, *tail])


def lobes(left, right):
    left, right = flat_ends(left, right, ("LEFT", "RIGHT")), flat_ends(right, left, ("RIGHT", "LEFT"))
    return hold_margins(*rotate(left, right))


# WRITE MARGIN

# high_node holds, at each grid point, the state's node on the bit line
# that the write takes high (Q for q1, NQ for q0).
def write_margins(grid, gap, written, high_node=None, half=None):
    old = {"q0": "q1", "q1": "q0"}[written]
    crossings, regions = split(grid, gap)
    count = len(crossings)
    if count > 3:
        raise CurveError(f"the curves cross {count} times, at most 3 are expected")

    held = [region for region in regions if region.closed and region.sign == SIGN[old]]
    if held:
        return {"margin": -max(side(gap, region) for region in held), "capped": False,
                "crossings": count, "old_state": True}
    if count > 1:
        return {"margin": 0.0, "capped": False, "crossings": count, "old_state": True}

    # An old Q=1 sits at the low-u end of the data, an old Q=0 at the high-u end.
    before = [region for region in regions if region.passed == 0]
    after = [region for region in regions if region.passed == 1]
    old_end, new_end = (before, after) if old == "q1" else (after, before)

    if survivor(grid, crossings[0]) == old:
        # Only the old state is left, so its lobe runs open to the far end.
        if not new_end:
            raise CurveError("no data beyond the surviving old state")
        width = np.abs(gap[new_end[0].first:new_end[0].stop])
        if old == "q0":
            width = width[::-1]
        peak = int(np.argmax(width))
        return {"margin": -float(width[peak]) / ROOT2, "capped": peak == width.size - 1,
                "crossings": count, "old_state": True}

    if not old_end:
        raise CurveError("no data on the old state's side of the crossing")
    width = np.abs(gap[old_end[0].first:old_end[0].stop])
    node = None if high_node is None else high_node[old_end[0].first:old_end[0].stop]
    if old == "q0":
        width = width[::-1]
        node = None if node is None else node[::-1]

    # Counted from the data edge. The gap closes anyway on the way into the
    # new state's crossing, so the neck is the narrowest point with a wider
    # point on either side: there a second stable point first appears as
    # the noise grows. With both footers on the eye can be widest at the data
    # edge itself. Without a neck the eye opens to the edge.
    wider_before = np.maximum.accumulate(width) - width > VALLEY
    wider_after = np.maximum.accumulate(width[::-1])[::-1] - width > VALLEY
    valley = np.flatnonzero(wider_before & wider_after)
    neck = valley[np.argmin(width[valley])] if valley.size else 0

    # The state born at the neck moves towards the data edge as the noise
    # grows. It is the old state only if on that way the node on the
    # written-high bit line comes down to VDD/2, the noise search's own test.
    # With a footer cut that node never does, and the neck is a fold between
    # two states that both hold the new data.
    old_state = True if node is None else bool(np.any(node[:neck + 1] <= half))
    if valley.size == 0 or not old_state:
        return {"margin": float(width[0]) / ROOT2, "capped": True, "crossings": count, "old_state": old_state}
    return {"margin": float(width[neck]) / ROOT2, "capped": False, "crossings": count, "old_state": True}


def write_margin(left, right, written):
    top = left[-1, 0]
    if abs(right[-1, 0] - top) > 1e-9 * max(abs(top), 1.0):
        raise CurveError(f"the two sweeps end at {top:g} and {right[-1, 0]:g} V, not both at VDD")
    grid, left_v, right_v = rotated(left, right)
    # Q of the left curve's point, or NQ of the right curve's point
    if written == "q1":
        high_node = (left_v - grid) / ROOT2
    else:
        high_node = (right_v + grid) / ROOT2
    return write_margins(grid, left_v - right_v, written, high_node, top / 2.0)


# COMMAND LINE

def millivolts(value):
    return f"{value * 1e3 + 0.0:.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Butterfly margins of a cross-coupled cell from two DC transfer curves.")
    parser.add_argument("--write", choices=("q0", "q1"), help="state being written; report the write margin")
    parser.add_argument("left", help="Q against forced NQ, two columns v_in v_out")
    parser.add_argument("right", help="NQ against forced Q, two columns v_in v_out")
    options = parser.parse_args(argv)

    try:
        left = read_curve(options.left)
        right = read_curve(options.right)
        if options.write:
            result = write_margin(left, right, options.write)
            lines = [f"margin_mv = {millivolts(result['margin'])}",
                     f"capped = {int(result['capped'])}",
                     f"crossings = {result['crossings']}",
                     f"old_state = {int(result['old_state'])}"]
        else:
            result = lobes(left, right)
            lines = [f"lobe_q1_mv = {millivolts(result['q1'])}",
                     f"lobe_q0_mv = {millivolts(result['q0'])}",
                     f"snm_mv = {millivolts(result['snm'])}",
                     f"lost = {result['lost']}"]
    except CurveError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
