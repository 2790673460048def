import os
import random
import subprocess
import sys
import tempfile
import unittest

TESTS = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, TESTS)
import harness  # noqa: E402
import text_layout  # noqa: E402

ROOT = os.path.dirname(TESTS)
SCRIPT = os.path.join(ROOT, "benches", "geometry.py")
CASES = os.path.join(TESTS, "cases", "geometry")
KNOWN_MISSES = []


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


class Geometry(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def gds(self, case, name=None):
        return text_layout.write_gds(os.path.join(CASES, f"{case}.txt"), self.folder.name, name)

    def figures(self, case):
        done = run(self.gds(case))
        self.assertEqual((done.returncode, done.stderr), (0, ""))
        self.assertRegex(done.stdout, r"^bitcell_um2 = \d+\.\d{4}\ntile_um2_per_bit = \d+\.\d{4}\n$")
        return [line.split(" = ")[1] for line in done.stdout.splitlines()]

    def refused(self, path, message):
        done = run(path)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertEqual(len(done.stderr.splitlines()), 1, done.stderr)
        self.assertIn(message, done.stderr)

    # FIGURES

    def test_tile_2x2(self):
        # 3.150 x 5.330 um; 8.3 x 12.66 um over 4 bits
        self.assertEqual(self.figures("tile_2x2"), ["16.7895", "26.2695"])

    def test_strap_gap_first(self):
        # 10.31 x 10.66 um over 6 bits
        self.assertEqual(self.figures("strap_gap_first"), ["16.7895", "18.3174"])

    def test_strap_gap_last(self):
        self.assertEqual(self.figures("strap_gap_last"), ["16.7895", "18.3174"])

    # BUILT TILE
    # Hand check of the bench on the tile that make builds: the bitcell's
    # drawn width times height, and the tiler's drawn tile over 256 bits,
    # whose GDS box may lack the last few nm of implant margin.
    def test_built_tile16(self):
        def size(cell):
            with open(os.path.join(ROOT, "build", "mag", f"{cell}.size")) as handle:
                width, height = (float(value) for value in handle.read().split())
            return width * height

        done = run(os.path.join(ROOT, "build", "gds", "sram11t_tile16.gds"))
        self.assertEqual((done.returncode, done.stderr), (0, ""))
        bitcell, per_bit = (float(line.split(" = ")[1]) for line in done.stdout.splitlines())
        self.assertAlmostEqual(bitcell, size("sram11t_cell"), delta=1e-4)
        self.assertLess(abs(per_bit / (size("sram11t_tile16") / 256) - 1), 1e-3)

    # REFUSED INPUT

    def test_uneven_rows(self):
        self.refused(self.gds("uneven_rows"), "rows are not evenly spaced (steps of 5.330 to 5.340 um)")

    def test_one_row(self):
        self.refused(self.gds("one_row"), "at 4 x and 1 y positions")

    def test_no_bitcell(self):
        self.refused(self.gds("no_bitcell"), "no sram11t_cell instance in the top cell")

    def test_missing_gds(self):
        self.refused(os.path.join(self.folder.name, "sram11t_tile16.gds"), "no such file")

    def test_garbled_gds(self):
        path = os.path.join(self.folder.name, "sram11t_tile16.gds")
        with open(path, "wb") as handle:
            handle.write(random.Random(7).randbytes(4096))
        self.refused(path, "cannot read as GDS")

    def test_gds_without_top_cell(self):
        self.refused(self.gds("tile_2x2", "sram11t_tile16"), "no cell named sram11t_tile16")

    def test_netlist(self):
        netlist = os.path.join(self.folder.name, "tile.spice")
        for transistors, status in ((0, 0), (1, 2)):
            with self.subTest(transistors=transistors):
                with open(netlist, "w") as handle:
                    handle.write(".subckt sram11t_tile_2x2\n"
                                 + "X1 a b c VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n" * transistors + ".ends\n")
                done = run("--netlist", netlist, self.gds("tile_2x2"))
                self.assertEqual(done.returncode, status, done.stderr)

    def test_arguments(self):
        for arguments in ([], ["--area", self.gds("tile_2x2")], [self.gds("tile_2x2"), self.gds("one_row")]):
            with self.subTest(arguments=len(arguments)):
                done = run(*arguments)
                self.assertEqual((done.returncode, done.stdout), (2, ""))
                self.assertIn("usage", done.stderr)


if __name__ == "__main__":
    sys.exit(harness.run(sys.modules[__name__], KNOWN_MISSES))
