import os
import re
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import butterfly  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "butterfly.py")
CASES = os.path.join(ROOT, "tests", "cases", "butterfly")
VDD = 1.8


# CURVES

def inverter(trip=VDD / 2, gain=8.0, scale=1.0):
    return lambda v_in: scale * VDD / 2 * (1 - np.tanh(gain * (v_in - trip)))


def step(trip=VDD / 2):
    return lambda v_in: np.where(v_in < trip, VDD, 0.0)


def shelf(first=0.5, second=1.3, gain=12.0):
    # Two falling steps with a plateau at VDD/2 between them, as a half-selected
    # inverter whose output the access device holds up.
    return lambda v_in: VDD / 4 * (2 - np.tanh(gain * (v_in - first)) - np.tanh(gain * (v_in - second)))


def sweep(transfer, points=361):
    v_in = np.linspace(0.0, VDD, points)
    return np.column_stack([v_in, transfer(v_in)])


def save(directory, name, curve, pad=""):
    path = os.path.join(directory, name)
    with open(path, "w") as handle:
        for v_in, v_out in curve:
            handle.write(f"{pad}{v_in:.9e}{pad} {v_out:.9e}{pad}\n")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def parse(stdout):
    return dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in stdout.splitlines())


# SECOND METHOD

def fixed_points(left, right, noise, against):
    # Loop Q = left(NQ + n), NQ = right(Q - n), with n > 0 working against Q=1.
    shift = noise if against == "q1" else -noise
    nq = np.linspace(-0.2, VDD + 0.2, 40001)
    residue = right(left(nq + shift) - shift) - nq
    return nq[np.flatnonzero(np.diff(np.sign(residue)))]


def state_count(left, right, noise, against):
    return len(fixed_points(left, right, noise, against))


def flip_noise(left, right, against):
    low, high = 0.0, VDD / 2
    assert state_count(left, right, low, against) == 3
    assert state_count(left, right, high, against) == 1
    while high - low > 1e-6:
        middle = (low + high) / 2
        if state_count(left, right, middle, against) == 3:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def outer_flip_noise(left, right, against):
    # Noise at which the stable point nearest the attacked state's end of NQ
    # disappears. Until then it lies short of the saddle beside it at zero
    # noise, and after it the nearest point is a state further in.
    points = fixed_points(left, right, 0.0, against)
    end, saddle = (0, points[1]) if against == "q1" else (-1, points[-2])

    def held(noise):
        nearest = fixed_points(left, right, noise, against)[end]
        return nearest < saddle if against == "q1" else nearest > saddle

    low, high = 0.0, VDD / 2
    assert held(low) and not held(high)
    while high - low > 1e-6:
        middle = (low + high) / 2
        if held(middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def bistable_onset(left, right):
    # Least noise of either sign at which the loop has three solutions,
    # first on a 5 mV grid and then on a 0.5 mV grid below it.
    nq = np.linspace(-3.0, 5.0, 200001)

    def bistable(noise):
        return any(np.count_nonzero(np.diff(np.sign(right(left(nq + shift) - shift) - nq))) >= 3
                   for shift in (noise, -noise))

    coarse = next((noise for noise in np.arange(0.005, VDD, 0.005) if bistable(noise)), None)
    if coarse is None:
        raise AssertionError("no bistable noise within VDD")
    return next(noise for noise in np.arange(coarse - 0.005, coarse + 0.0005, 0.0005) if bistable(noise))


def restore_noise(left, right, old):
    # Noise in favour of the old state, stepped up until it is held again.
    against = "q0" if old == "q1" else "q1"
    low = 0.0
    while state_count(left, right, low + 0.002, against) == 1:
        low += 0.002
        assert low < VDD / 2
    high = low + 0.002
    while high - low > 1e-6:
        middle = (low + high) / 2
        if state_count(left, right, middle, against) == 3:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# HOLD AND READ

class Lobes(unittest.TestCase):
    def test_left_trip_low_shrinks_q1_lobe(self):
        # A low left trip lets a small rise of NQ pull Q down.
        result = butterfly.lobes(sweep(inverter(0.75)), sweep(inverter(0.9)))
        self.assertLess(result["q1"], result["q0"] - 0.1)
        self.assertEqual(result["snm"], result["q1"])
        self.assertEqual(result["lost"], "none")
        self.assertEqual(result["crossings"], 3)

    def test_right_trip_low_shrinks_q0_lobe(self):
        result = butterfly.lobes(sweep(inverter(0.9)), sweep(inverter(0.75)))
        self.assertLess(result["q0"], result["q1"] - 0.1)
        self.assertEqual(result["snm"], result["q0"])

    def test_swapped_files_swap_names(self):
        left, right = sweep(inverter(0.75)), sweep(inverter(0.95, gain=5.0))
        direct = butterfly.lobes(left, right)
        swapped = butterfly.lobes(right, left)
        self.assertAlmostEqual(direct["q1"], swapped["q0"], places=9)
        self.assertAlmostEqual(direct["q0"], swapped["q1"], places=9)

    def test_equal_lobes(self):
        result = butterfly.lobes(sweep(inverter()), sweep(inverter()))
        self.assertAlmostEqual(result["q1"], result["q0"], places=9)
        self.assertGreater(result["snm"], 0.3)

    def test_step_inverters_give_half_supply(self):
        result = butterfly.lobes(sweep(step(), 1801), sweep(step(), 1801))
        for state in ("q1", "q0"):
            self.assertAlmostEqual(result[state], VDD / 2, delta=0.01 * VDD / 2)

    def test_step_inverters_with_skewed_trip(self):
        # The Q=1 square is trip wide, the Q=0 square VDD/2 (the right trip).
        result = butterfly.lobes(sweep(step(0.6), 1801), sweep(step(), 1801))
        self.assertAlmostEqual(result["q1"], 0.6, delta=0.006)
        self.assertAlmostEqual(result["q0"], 0.9, delta=0.009)

    def test_square_matches_noise_flip(self):
        left, right = inverter(0.8, gain=6.0), inverter(0.95, gain=9.0)
        result = butterfly.lobes(sweep(left), sweep(right))
        for state in ("q1", "q0"):
            with self.subTest(state=state):
                flip = flip_noise(left, right, state)
                self.assertAlmostEqual(result[state], flip, delta=0.02 * flip)

    def test_lost_state(self):
        weak_left = sweep(inverter(scale=0.4))
        result = butterfly.lobes(weak_left, sweep(inverter()))
        self.assertEqual((result["q1"], result["snm"], result["lost"], result["crossings"]), (0.0, 0.0, "q1", 1))
        result = butterfly.lobes(sweep(inverter()), weak_left)
        self.assertEqual((result["q0"], result["snm"], result["lost"]), (0.0, 0.0, "q0"))

        # Below unity gain the one crossing sits on the diagonal and neither state is held.
        flat = sweep(inverter(gain=0.8))
        self.assertEqual(butterfly.lobes(flat, flat)["lost"], "both")

    def test_touching_lobe_gives_zero(self):
        grid = np.linspace(-1.0, 1.0, 9)
        gap = np.array([-0.2, 0.5, 1.0, 0.4, 0.0, 0.3, 0.6, 0.3, 0.1])
        result = butterfly.hold_margins(grid, gap)
        self.assertEqual(result["crossings"], 2)
        self.assertAlmostEqual(result["q1"], 1.0 / np.sqrt(2))
        self.assertEqual((result["q0"], result["lost"]), (0.0, "q0"))

    def test_crossing_count_limits(self):
        grid = np.linspace(-1.0, 1.0, 9)
        with self.assertRaises(butterfly.CurveError):
            butterfly.hold_margins(grid, np.array([0.1, 0.2, 0.3, 0.2, 0.1, 0.2, 0.3, 0.2, 0.1]))

        # Eight crossings give the lobes beside the outer two. The region
        # beside the last has the Q=1 sign, so Q=0 has no lobe.
        result = butterfly.hold_margins(grid, np.array([-0.1, 0.2, -0.3, 0.2, -0.1, 0.2, -0.3, 0.2, -0.1]))
        self.assertEqual(result["crossings"], 8)
        self.assertAlmostEqual(result["q1"], 0.2 / np.sqrt(2))
        self.assertEqual((result["q0"], result["lost"]), (0.0, "q0"))

    def test_inner_lenses_count_for_neither_state(self):
        grid = np.linspace(-1.0, 1.0, 9)
        result = butterfly.hold_margins(grid, np.array([-0.1, 0.2, -0.6, 0.7, -0.7, 0.6, -0.3, 0.1, 0.2]))
        self.assertEqual(result["crossings"], 7)
        self.assertAlmostEqual(result["q1"], 0.2 / np.sqrt(2))
        self.assertAlmostEqual(result["q0"], 0.3 / np.sqrt(2))
        self.assertEqual((result["snm"], result["lost"]), (result["q1"], "none"))

    def test_touch_splits_a_lobe(self):
        # The part beside the stored state counts, up to the touch.
        grid = np.linspace(-1.0, 1.0, 10)
        result = butterfly.hold_margins(grid, np.array([-0.2, 0.5, 0.3, 0.0, 0.6, 0.2, -0.4, -0.7, -0.3, 0.2]))
        self.assertEqual(result["crossings"], 4)
        self.assertAlmostEqual(result["q1"], 0.5 / np.sqrt(2))
        self.assertAlmostEqual(result["q0"], 0.7 / np.sqrt(2))

    def test_outer_lobe_closed_to_a_touch_gives_zero(self):
        grid = np.linspace(-1.0, 1.0, 9)
        result = butterfly.hold_margins(grid, np.array([-0.3, 0.0, -0.4, -0.2, 0.5, 0.2, -0.6, -0.3, 0.2]))
        self.assertEqual(result["crossings"], 4)
        self.assertAlmostEqual(result["q0"], 0.6 / np.sqrt(2))
        self.assertEqual((result["q1"], result["snm"], result["lost"]), (0.0, 0.0, "q1"))

        mirrored = butterfly.hold_margins(grid, -np.array([0.2, -0.3, -0.6, 0.2, 0.5, -0.2, -0.4, 0.0, -0.3]))
        self.assertAlmostEqual(mirrored["q1"], 0.6 / np.sqrt(2))
        self.assertEqual((mirrored["q0"], mirrored["lost"]), (0.0, "q0"))

    def test_lens_beside_diagonal_point_is_no_lobe(self):
        # Three crossings whose first lies on the diagonal, a third state beside the Q=0 lobe.
        grid = np.linspace(-1.0, 1.0, 9)
        result = butterfly.hold_margins(grid, np.array([-0.3, -0.6, -0.4, -0.2, 0.0, 0.3, -0.2, -0.5, 0.1]))
        self.assertEqual(result["crossings"], 3)
        self.assertAlmostEqual(result["q0"], 0.5 / np.sqrt(2))
        self.assertEqual((result["q1"], result["lost"]), (0.0, "q1"))


# HALF-SELECT

class FiveCrossings(unittest.TestCase):
    def test_symmetric_shelves(self):
        result = butterfly.lobes(sweep(shelf()), sweep(shelf()))
        self.assertEqual((result["crossings"], result["lost"]), (5, "none"))
        self.assertAlmostEqual(result["q1"], result["q0"], places=9)
        self.assertAlmostEqual(result["q1"], 0.3323, delta=0.0005)

    def test_unequal_outer_lobes_in_both_orders(self):
        # An early first step on LEFT lets a small rise of NQ pull Q to the plateau.
        weak, strong = sweep(shelf(first=0.3)), sweep(shelf())
        direct = butterfly.lobes(weak, strong)
        self.assertEqual(direct["crossings"], 5)
        self.assertLess(direct["q1"], direct["q0"] - 0.1)
        self.assertEqual((direct["snm"], direct["lost"]), (direct["q1"], "none"))

        swapped = butterfly.lobes(strong, weak)
        self.assertLess(swapped["q0"], swapped["q1"] - 0.1)
        self.assertEqual(swapped["snm"], swapped["q0"])
        self.assertAlmostEqual(swapped["q0"], direct["q1"], places=9)
        self.assertAlmostEqual(swapped["q1"], direct["q0"], places=9)

    def test_inner_lens_wider_than_outer_lobe(self):
        # A lens of the Q=0 sign, about 353 mV, lies between the Q=1 saddle and
        # the third state, wider than the Q=0 lobe of about 243 mV.
        result = butterfly.lobes(sweep(shelf(first=0.1, second=1.45)), sweep(shelf()))
        self.assertEqual(result["crossings"], 5)
        self.assertAlmostEqual(result["q0"], 0.2430, delta=0.0005)
        self.assertAlmostEqual(result["q1"], 0.0525, delta=0.0005)

    def test_outer_lobes_match_noise_flip(self):
        pairs = [(shelf(first=0.3), shelf()), (shelf(first=0.1, second=1.45), shelf())]
        for left, right in pairs:
            result = butterfly.lobes(sweep(left), sweep(right))
            for state in ("q1", "q0"):
                with self.subTest(state=state, q1=result["q1"]):
                    self.assertEqual(state_count(left, right, 0.0, state), 5)
                    flip = outer_flip_noise(left, right, state)
                    self.assertAlmostEqual(result[state], flip, delta=0.02 * flip)

    def test_outer_lobe_just_open_and_gone(self):
        result = butterfly.lobes(sweep(shelf(first=0.1)), sweep(shelf()))
        self.assertEqual((result["crossings"], result["lost"]), (5, "none"))
        self.assertAlmostEqual(result["q1"], 0.0525, delta=0.0005)

        # With the first step at 0 V the Q=1 state is gone and the first
        # crossing is the third state, with NQ about 60 uV above Q.
        weak, strong = sweep(shelf(first=0.0)), sweep(shelf())
        result = butterfly.lobes(weak, strong)
        self.assertEqual(result["crossings"], 3)
        self.assertEqual((result["q1"], result["snm"], result["lost"]), (0.0, 0.0, "q1"))
        self.assertAlmostEqual(result["q0"], 0.3323, delta=0.0005)

        result = butterfly.lobes(strong, weak)
        self.assertEqual((result["q0"], result["snm"], result["lost"]), (0.0, 0.0, "q0"))
        self.assertAlmostEqual(result["q1"], 0.3323, delta=0.0005)


# RAIL OVERSHOOT

class Overshoot(unittest.TestCase):
    def setUp(self):
        self.left, self.right = sweep(inverter(), 901), sweep(inverter(), 901)
        self.plain = butterfly.lobes(self.left, self.right)

    def moved(self, curve, index, level):
        curve = curve.copy()
        curve[index, 1] = level
        return curve

    def test_either_curve_past_either_rail(self):
        # One output 0.16 mV past a rail puts the stable point beside it outside the sweep.
        cases = {"LEFT above VDD": (self.moved(self.left, 0, VDD + 0.00016), self.right),
                 "RIGHT below 0": (self.left, self.moved(self.right, -1, -0.00016)),
                 "RIGHT above VDD": (self.left, self.moved(self.right, 0, VDD + 0.00016)),
                 "LEFT below 0": (self.moved(self.left, -1, -0.00016), self.right)}
        for name, (left, right) in cases.items():
            with self.subTest(case=name):
                result = butterfly.lobes(left, right)
                self.assertEqual((result["crossings"], result["lost"]), (3, "none"))
                for state in ("q1", "q0"):
                    self.assertAlmostEqual(result[state], self.plain[state], delta=1e-6)

    def test_overshoot_limit_is_one_step(self):
        inside = butterfly.lobes(self.moved(self.left, 0, VDD + 0.0019), self.right)
        self.assertEqual(inside["lost"], "none")
        with self.assertRaisesRegex(butterfly.CurveError, "LEFT: output .* a step past the input sweep of RIGHT"):
            butterfly.lobes(self.moved(self.left, 0, VDD + 0.0021), self.right)
        with self.assertRaisesRegex(butterfly.CurveError, "RIGHT: output .* LEFT"):
            butterfly.lobes(self.left, self.moved(self.right, -1, -0.0021))

    def test_flat_end_finds_no_lost_state(self):
        # The weak curve gets a flat piece at the lost state's end, and no crossing appears on it.
        weak = sweep(inverter(scale=0.4), 901)
        result = butterfly.lobes(weak, self.moved(self.right, -1, -0.00016))
        self.assertEqual((result["q1"], result["lost"], result["crossings"]), (0.0, "q1", 1))
        result = butterfly.lobes(self.moved(self.left, -1, -0.00016), weak)
        self.assertEqual((result["q0"], result["lost"], result["crossings"]), (0.0, "q0", 1))


# WRITE

class Write(unittest.TestCase):
    right = staticmethod(inverter())

    def write_pair(self, scale):
        return inverter(scale=scale), self.right

    def test_monostable_margin_matches_restoring_noise(self):
        left, right = self.write_pair(0.45)
        result = butterfly.write_margin(sweep(left), sweep(right), "q0")
        self.assertEqual((result["crossings"], result["capped"]), (1, False))
        restore = restore_noise(left, right, "q1")
        self.assertGreater(result["margin"], 0.0)
        self.assertAlmostEqual(result["margin"], restore, delta=0.02 * restore)

    def test_strong_write_neck_is_where_a_second_state_appears(self):
        # The eye of this pair is widest at the data edge and pinches inside.
        left, right = self.write_pair(0.1)
        result = butterfly.write_margin(sweep(left), sweep(right), "q0")
        self.assertFalse(result["capped"])
        onset = bistable_onset(left, right)
        self.assertAlmostEqual(result["margin"], onset, delta=0.002)

    def test_library_write_is_capped_at_sweep_edge(self):
        # Write-mode curves of the schematic cell with the footer cut (tt 27 C,
        # NM1 to NM4 1.00/0.15 um, NA1 NA2 0.42 um), from benches/write.tcl.
        # The eye widens all the way to the data edge.
        for write, state in (("one", "q1"), ("zero", "q0")):
            left = butterfly.read_curve(os.path.join(CASES, f"library_write_tt_27_stack100x015_left_{write}.txt"))
            right = butterfly.read_curve(os.path.join(CASES, f"library_write_tt_27_stack100x015_right_{write}.txt"))
            result = butterfly.write_margin(left, right, state)
            self.assertTrue(result["capped"])
            self.assertAlmostEqual(result["margin"], 1.56852, delta=1e-4)

    def test_bistable_pair_gives_negative_margin(self):
        left, right = sweep(inverter(scale=0.7)), sweep(self.right)
        result = butterfly.write_margin(left, right, "q0")
        self.assertEqual(result["crossings"], 3)
        self.assertLess(result["margin"], 0.0)
        self.assertAlmostEqual(-result["margin"], butterfly.lobes(left, right)["q1"], places=12)

    def test_sign_flips_once_as_write_strengthens(self):
        scales = np.arange(0.8, 0.09, -0.025)
        margins = [butterfly.write_margin(sweep(inverter(scale=scale)), sweep(self.right), "q0")["margin"]
                   for scale in scales]
        self.assertTrue(np.all(np.diff(margins) > 0), margins)
        self.assertEqual(np.count_nonzero(np.diff(np.sign(margins))), 1)

        # Near the flip the two sides meet at zero.
        flip = int(np.argmax(np.array(margins) > 0))
        self.assertLess(margins[flip] - margins[flip - 1], 0.1)

    def test_writing_q1_mirrors_writing_q0(self):
        weak, strong = sweep(inverter(scale=0.45)), sweep(self.right)
        to_one = butterfly.write_margin(strong, weak, "q1")
        to_zero = butterfly.write_margin(weak, strong, "q0")
        self.assertAlmostEqual(to_one["margin"], to_zero["margin"], places=12)
        self.assertEqual(to_one["capped"], to_zero["capped"])

    def test_more_than_three_crossings_fail_the_write(self):
        left = butterfly.read_curve(os.path.join(CASES, "halfselect_sf_125_stack042x015_left.txt"))
        right = butterfly.read_curve(os.path.join(CASES, "halfselect_sf_125_stack042x015_right.txt"))
        for written in ("q0", "q1"):
            with self.subTest(written=written), self.assertRaisesRegex(butterfly.CurveError, "cross 5 times"):
                butterfly.write_margin(left, right, written)

    def test_wrong_direction_fails_the_write(self):
        # This pair holds only Q=0, so writing Q=1 fails outright.
        weak, strong = sweep(inverter(scale=0.45)), sweep(self.right)
        self.assertLess(butterfly.write_margin(weak, strong, "q1")["margin"], 0.0)


# OLD STATE
# A write-mode eye with its crossing at u = -0.9 V (the written Q=1) and a
# neck of 0.3 V at u = 0 between 0.4 V towards the crossing and 0.5 V at the
# data edge. The written-high node is 1.5 V except where a test lowers it.

class OldState(unittest.TestCase):
    half = VDD / 2

    def eye(self, low_at, low_level):
        grid = np.linspace(-1.0, 1.0, 2001)
        gap = np.interp(grid, [-1.0, -0.9, -0.5, 0.0, 1.0], [-0.1, 0.0, 0.4, 0.3, 0.5])
        node = np.full(grid.size, 1.5)
        node[np.argmin(np.abs(grid - low_at))] = low_level
        return grid, gap, node

    def margin(self, written, low_at, low_level):
        grid, gap, node = self.eye(low_at, low_level)
        if written == "q0":
            # The mirror image in u, with the written Q=0 at the high-u end
            grid, gap, node = -grid[::-1], gap[::-1], node[::-1]
        return butterfly.write_margins(grid, gap, written, node, self.half)

    def test_node_at_half_on_the_branch_keeps_the_neck(self):
        for written, low_at in (("q1", 0.5), ("q0", 0.5)):
            with self.subTest(written=written):
                kept = self.margin(written, low_at, self.half - 0.001)
                self.assertEqual((kept["capped"], kept["old_state"]), (False, True))
                self.assertAlmostEqual(kept["margin"], 0.3 / 2 ** 0.5, places=9)
                lost = self.margin(written, low_at, self.half + 0.001)
                self.assertEqual((lost["capped"], lost["old_state"]), (True, False))
                self.assertAlmostEqual(lost["margin"], 0.5 / 2 ** 0.5, places=9)

    def test_node_low_between_neck_and_crossing_is_not_the_old_state(self):
        for written, low_at in (("q1", -0.3), ("q0", -0.3)):
            with self.subTest(written=written):
                result = self.margin(written, low_at, 0.1)
                self.assertEqual((result["capped"], result["old_state"]), (True, False))

    def test_sweeps_to_different_tops_fail(self):
        left, right = sweep(inverter(scale=0.45)), sweep(inverter())
        right[-1, 0] = VDD + 0.01
        with self.assertRaisesRegex(butterfly.CurveError, "not both at VDD"):
            butterfly.write_margin(left, right, "q0")


# Write-mode curves from the write bench on the extracted unit, in the
# clean-clone CI run at d9d3b51, copied unchanged. With a footer cut, the
# eye at sf has a neck where the noise search finds no old state up to
# 1.8 V (1305.9 mV at -40 C, 1561.2 mV at 125 C, as printed then). The
# uncut write at tt 27 C has its neck at 668.5 mV beside a noise search of
# 665.5 mV.
WRITE_CASES = {
    "library_write_sf_m40": (True, False, None),
    "library_write_sf_125": (True, False, None),
    "uncut_write_tt_27": (False, True, (0.6685, 0.6703)),
}


class SimulatedWrites(unittest.TestCase):
    def test_old_state_of_simulated_writes(self):
        for name, (capped, old_state, margins) in WRITE_CASES.items():
            for index, (write, written) in enumerate((("one", "q1"), ("zero", "q0"))):
                with self.subTest(name=name, write=write):
                    left = butterfly.read_curve(os.path.join(CASES, f"{name}_left_{write}.txt"))
                    right = butterfly.read_curve(os.path.join(CASES, f"{name}_right_{write}.txt"))
                    result = butterfly.write_margin(left, right, written)
                    self.assertEqual((result["capped"], result["old_state"]), (capped, old_state))
                    if margins:
                        self.assertAlmostEqual(result["margin"], margins[index], delta=1e-4)

    def test_library_write_prints_capped(self):
        done = run("--write", "q1", os.path.join(CASES, "library_write_sf_m40_left_one.txt"),
                   os.path.join(CASES, "library_write_sf_m40_right_one.txt"))
        self.assertEqual(done.returncode, 0, done.stderr)
        values = parse(done.stdout)
        self.assertEqual((values["capped"], values["old_state"]), ("1", "0"))


# SIMULATED CURVES
# Curves from benches/dc_margin.tcl with the loop broken at the gates, on the
# schematic cell that sizing/size_cell.tcl generates, 2 mV steps, VDD 1.8 V.
# stack042x015 has NM1 to NM4 at 0.42/0.15 um, stack042x0935 at 0.42/0.935 um,
# both with NA1 and NA2 at 0.485/0.15 um and PM1 and PM2 at 0.42/0.15 um.
# Files named raised are edits of a simulated curve, not simulations. Their
# first point is set to 1.80016 V, the output reported at input 0 for the
# extracted cell at fs 125 C, and every other line is the simulated one.
MEASURED = {
    # Half-select (WL, LW and RW high, BL and NBL at VDD) at sf 125 C. Five
    # crossings, outer lobes 66.4 mV, inner lenses 22.1 mV.
    ("halfselect_sf_125_stack042x015_left.txt", "halfselect_sf_125_stack042x015_right.txt"):
        ("66.40", "66.40", "66.40", "none"),
    # Half-select at tt -40 C. Five crossings, outer lobes 85.0 mV, inner lenses 7.65 mV.
    ("halfselect_tt_m40_stack042x0935_left.txt", "halfselect_tt_m40_stack042x0935_right.txt"):
        ("85.00", "85.00", "85.00", "none"),
    # Library hold (LW and RW high) at fs 125 C, as simulated.
    ("hold_fs_125_stack042x015_left.txt", "hold_fs_125_stack042x015_right.txt"):
        ("657.28", "657.28", "657.28", "none"),
    # The same with LEFT raised at input 0, so that the Q=1 stable point lies
    # past RIGHT's sweep. The script printed 0.00 and lost = q1 before the
    # curves were given flat ends.
    ("hold_fs_125_stack042x015_raised_left.txt", "hold_fs_125_stack042x015_right.txt"):
        ("657.28", "657.28", "657.28", "none"),
    # The mirror, RIGHT raised at input 0, the Q=0 point past LEFT's sweep.
    ("hold_fs_125_stack042x015_left.txt", "hold_fs_125_stack042x015_raised_right.txt"):
        ("657.28", "657.28", "657.28", "none"),
    # Published hold (RW low) at tt 27 C, one crossing, Q=1 lost.
    ("hold_published_tt_27_stack042x015_left.txt", "hold_published_tt_27_stack042x015_right.txt"):
        ("0.00", "0.00", "0.00", "q1"),
    # The same with LEFT raised at input 0. RIGHT stays at 1.15 V for Q at
    # VDD, so the flat end past VDD finds no Q=1 state.
    ("hold_published_tt_27_stack042x015_raised_left.txt", "hold_published_tt_27_stack042x015_right.txt"):
        ("0.00", "0.00", "0.00", "q1"),
}


class Measured(unittest.TestCase):
    def test_printed_figures(self):
        for (left, right), expected in MEASURED.items():
            with self.subTest(left=left, right=right):
                done = run(os.path.join(CASES, left), os.path.join(CASES, right))
                self.assertEqual(done.returncode, 0, done.stderr)
                values = parse(done.stdout)
                keys = ("lobe_q1_mv", "lobe_q0_mv", "snm_mv", "lost")
                self.assertEqual(tuple(values[key] for key in keys), expected)

    def test_halfselect_crossings(self):
        for name in ("halfselect_sf_125_stack042x015", "halfselect_tt_m40_stack042x0935"):
            with self.subTest(name=name):
                left = butterfly.read_curve(os.path.join(CASES, f"{name}_left.txt"))
                right = butterfly.read_curve(os.path.join(CASES, f"{name}_right.txt"))
                self.assertEqual(butterfly.lobes(left, right)["crossings"], 5)

    def test_garbled_or_missing_halfselect_curve_fails(self):
        directory = tempfile.TemporaryDirectory()
        self.addCleanup(directory.cleanup)
        source = os.path.join(CASES, "halfselect_sf_125_stack042x015_left.txt")
        with open(source) as handle:
            lines = handle.read().splitlines()

        # Line 451 cut inside its exponent, and cut after the first digit of
        # its output, which then reads as 8 V.
        line = lines[450]
        cases = [(os.path.join(directory.name, "gone.txt"), "gone.txt")]
        for name, cut, message in (("exponent_left.txt", line[:line.rindex("e") + 1], "exponent_left.txt:451"),
                                   ("digit_left.txt", line[:20], "more than a step past")):
            path = os.path.join(directory.name, name)
            with open(path, "w") as handle:
                handle.write("\n".join(lines[:450] + [cut] + lines[451:]) + "\n")
            cases.append((path, message))

        right = os.path.join(CASES, "halfselect_sf_125_stack042x015_right.txt")
        for left, message in cases:
            with self.subTest(left=os.path.basename(left)):
                done = run(left, right)
                self.assertEqual((done.returncode, done.stdout), (2, ""))
                self.assertIn(message, done.stderr)


# COMMAND LINE

class CommandLine(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.addCleanup(self.directory.cleanup)
        self.good = save(self.directory.name, "good.txt", sweep(inverter()))

    def test_hold_output_lines(self):
        left = save(self.directory.name, "left.txt", sweep(inverter(0.75)), pad="  ")
        done = run(left, self.good)
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        self.assertEqual([line.split(" = ")[0] for line in lines], ["lobe_q1_mv", "lobe_q0_mv", "snm_mv", "lost"])
        for line in lines[:3]:
            self.assertRegex(line, r"^\w+ = \d+\.\d\d$")
        values = parse(done.stdout)
        self.assertEqual(values["snm_mv"], values["lobe_q1_mv"])
        self.assertEqual(values["lost"], "none")
        expected = butterfly.lobes(butterfly.read_curve(left), butterfly.read_curve(self.good))["q1"]
        self.assertAlmostEqual(float(values["lobe_q1_mv"]), expected * 1e3, delta=0.005)

    def test_lost_state_output(self):
        weak = save(self.directory.name, "weak.txt", sweep(inverter(scale=0.4)))
        values = parse(run(self.good, weak).stdout)
        self.assertEqual((values["snm_mv"], values["lobe_q0_mv"], values["lost"]), ("0.00", "0.00", "q0"))

    def test_write_output_lines(self):
        weak = save(self.directory.name, "weak.txt", sweep(inverter(scale=0.45)))
        done = run("--write", "q0", weak, self.good)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertRegex(done.stdout, r"^margin_mv = \d+\.\d\d\ncapped = 0\ncrossings = 1\nold_state = 1\n$")
        held = save(self.directory.name, "held.txt", sweep(inverter(scale=0.7)))
        self.assertRegex(run("--write", "q0", held, self.good).stdout,
                         r"^margin_mv = -\d+\.\d\d\ncapped = 0\ncrossings = 3\nold_state = 1\n$")

    def test_bad_input_fails_quietly(self):
        names = ["garbled.txt", "empty.txt", "one_column.txt", "nan.txt", "descending.txt", "two_points.txt"]
        paths = [os.path.join(CASES, name) for name in names] + [os.path.join(self.directory.name, "missing.txt")]
        for path in paths:
            for arguments in ([path, self.good], [self.good, path], ["--write", "q1", self.good, path]):
                with self.subTest(arguments=[os.path.basename(argument) for argument in arguments]):
                    done = run(*arguments)
                    self.assertEqual(done.returncode, 2)
                    self.assertEqual(done.stdout, "")
                    self.assertIn(os.path.basename(path), done.stderr)

    def test_rising_curve_fails(self):
        rising = save(self.directory.name, "rising.txt", sweep(lambda v_in: 2.0 * v_in))
        done = run(rising, self.good)
        self.assertEqual((done.returncode, done.stdout), (2, ""))
        self.assertIn("LEFT", done.stderr)


if __name__ == "__main__":
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    result = unittest.TextTestRunner(verbosity=2).run(suite)
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed - len(result.skipped)} passed, {failed} failed")
    sys.exit(1 if failed else 0)
