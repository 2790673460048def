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

def state_count(left, right, noise, against):
    # Loop Q = left(NQ + n), NQ = right(Q - n), with n > 0 working against Q=1.
    shift = noise if against == "q1" else -noise
    nq = np.linspace(-0.2, VDD + 0.2, 40001)
    residue = right(left(nq + shift) - shift) - nq
    return int(np.count_nonzero(np.diff(np.sign(residue))))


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
        for gap in ([0.1, 0.2, 0.3, 0.2, 0.1, 0.2, 0.3, 0.2, 0.1],
                    [-0.1, 0.2, -0.3, 0.2, -0.1, 0.2, -0.3, 0.2, -0.1]):
            with self.subTest(gap=gap), self.assertRaises(butterfly.CurveError):
                butterfly.hold_margins(grid, np.array(gap))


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

    def test_strong_write_is_capped_at_sweep_edge(self):
        left, right = self.write_pair(0.1)
        result = butterfly.write_margin(sweep(left), sweep(right), "q0")
        self.assertTrue(result["capped"])

        # Square from LEFT's point at NQ = 0 up the diagonal to RIGHT.
        start = float(left(0.0))
        low, high = 0.0, VDD
        while high - low > 1e-7:
            middle = (low + high) / 2
            if right(start + middle) > middle:
                low = middle
            else:
                high = middle
        self.assertAlmostEqual(result["margin"], low, delta=0.01 * low)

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

    def test_wrong_direction_fails_the_write(self):
        # This pair holds only Q=0, so writing Q=1 fails outright.
        weak, strong = sweep(inverter(scale=0.45)), sweep(self.right)
        self.assertLess(butterfly.write_margin(weak, strong, "q1")["margin"], 0.0)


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
        self.assertRegex(done.stdout, r"^margin_mv = \d+\.\d\d\ncapped = 0\ncrossings = 1\n$")
        held = save(self.directory.name, "held.txt", sweep(inverter(scale=0.7)))
        self.assertRegex(run("--write", "q0", held, self.good).stdout, r"^margin_mv = -\d+\.\d\d\ncapped = 0\ncrossings = 3\n$")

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
