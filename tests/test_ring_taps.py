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
SCRIPT = os.path.join(ROOT, "checks", "ring_taps.py")
CASES = os.path.join(TESTS, "cases", "ring_taps")
CONSTANTS = os.path.join(CASES, "constants.tcl")
KNOWN_MISSES = []

FIGURES = ["ring_open", "vss_unjoined", "tap_distance_um", "strap_pitch_misses", "strap_pitch_um", "strap_columns"]

# Figures of each case from a hand calculation on its text, and a part of each
# note that the check must print; a case without notes must print none. In
# one_strap the farthest diffusion point lies as far from the ring's inner
# left edge (x 0) as from the upper strap's p-tap corner (3.1, 2.75), 0.55 um
# below it: x = (3.1^2 + 0.55^2) / 6.2 = 1.599 um.
EXPECTED = {
    "clean": ((0, 0, 5.000, 0, "4.500", 3), []),
    "ring_gap": ((3, 0, 5.000, 0, "4.500", 3),
                 ["tap ring open: the outside enters at (11.999, -0.500) to (12.000, 12.500)",
                  "li1 ring open: the outside enters at (11.999, -0.500) to (12.000, 12.500)",
                  "met1 ring open: the outside enters at (11.999, -0.500) to (12.000, 12.500)"]),
    "ring_met1_cut": ((1, 0, 5.000, 0, "4.500", 3),
                      ["met1 ring open: the outside enters at (11.999, 10.000) to (12.000, 10.200)"]),
    "ring_tap_cut": ((1, 0, 5.000, 0, "4.500", 3),
                     ["tap ring open: the outside enters at (5.000, 12.999) to (5.200, 13.000)"]),
    "ring_corner_touch": ((1, 0, 5.000, 0, "4.500", 3),
                          ["met1 ring open: the outside enters at (12.000, 12.500) to (12.500, 13.000)"]),
    "ring_substrate_only": ((0, 1, 5.000, 0, "4.500", 3),
                            ["not joined to VSS on metal: the net at (-1.000, -1.000) to (12.000, 13.000), "
                             "with the p-tap contact at (-0.750, -0.750)"]),
    "rail_alone": ((0, 1, 5.000, 0, "4.500", 3),
                   ["with the text VSS at (9.000, 10.150) in cell sram_rail_stub"]),
    "ptap_island": ((0, 1, 5.000, 0, "4.500", 3),
                    ["with the p-tap contact at (8.750, 10.250)"]),
    "two_port_nets": ((0, 1, 5.000, 0, "4.500", 3),
                      ["the top cell's VSS texts lie on 2 metal nets",
                       "with the text VSS at (9.000, 10.150) in cell sram11t_two_port_nets"]),
    "tap_12005": ((0, 0, 12.005, 0, "4.500", 3),
                  ["diffusion in n-well at (13.005, ", "lies 12.005 um from the nearest n-tap in its n-well, "
                   "over the 12 um limit"]),
    "tap_11995": ((0, 0, 11.995, 0, "4.500", 3), []),
    "tap_diagonal": ((0, 0, 10.000, 0, "4.500", 3), []),
    "pdiff_other_well": ((0, 0, 8.000, 0, "4.500", 3), []),
    "order_farther_first": ((0, 0, 4.000, 0, "4.500", 3), []),
    "order_farther_last": ((0, 0, 4.000, 0, "4.500", 3), []),
    "nmos_farthest": ((0, 0, 6.500, 0, "4.500", 3), []),
    "straps_445": ((0, 0, 0.700, 1, "5.500", 4),
                   ["strap columns at x 10.000 and 15.500 um have 5 cell columns between them, not 4"]),
    "straps_544": ((0, 0, 0.700, 1, "5.500", 4),
                   ["strap columns at x 1.000 and 6.500 um have 5 cell columns between them, not 4"]),
    "straps_no_last": ((0, 0, 0.700, 1, "4.500", 2),
                       ["no strap column right of the last bitcell column at x 9.000 um"]),
    "one_strap": ((0, 0, 1.599, 0, "0.000", 1), []),
    "strap_offset_5nm": ((0, 0, 1.800, 0, "4.500", 2), []),
    "strap_offset_6nm": ((0, 0, 1.800, 1, "0.000", 1),
                         ["no strap column right of the last bitcell column at x 4.500 um"]),
}

# Cases the check must refuse, with a part of its one line on stderr.
REFUSED = {
    "no_vss_label": "no text VSS on a metal label or pin layer of the top cell",
    "label_off_metal": "text VSS at (9.000, 10.000) in cell sram11t_label_off_metal lies on no met1",
    "no_transistor": "no transistor (poly over diff)",
    "no_strap": "no strap column",
    "well_without_ntap": "diffusion in n-well at (5.000, 10.000) has no n-tap in its n-well",
}


def check(*arguments, constants=CONSTANTS):
    options = ["--constants", constants] if constants else []
    return subprocess.run([sys.executable, SCRIPT, *options, *arguments], capture_output=True, text=True)


def split(stdout):
    figures = {}
    notes = []
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = value
        else:
            notes.append(line)
    return figures, notes


class RingTaps(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def gds(self, case, name=None):
        return text_layout.write_gds(os.path.join(CASES, f"{case}.txt"), self.folder.name, name)

    def text_file(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def measured(self, case, expected, notes):
        done = check(self.gds(case))
        self.assertEqual((done.returncode, done.stderr), (0, ""))
        figures, printed = split(done.stdout)
        self.assertEqual(list(figures), [f"{case}_{name}" for name in FIGURES])
        values = [figures[f"{case}_{name}"] for name in FIGURES]
        for name, value, wanted in zip(FIGURES, values, expected):
            if name == "tap_distance_um":
                self.assertRegex(value, r"^\d+\.\d{3}$")
                self.assertAlmostEqual(float(value), wanted, delta=0.002, msg=name)
            else:
                self.assertEqual(value, str(wanted), name)
        for note in notes:
            self.assertTrue(any(note in line for line in printed), f"no note with '{note}' in {printed}")
        if not notes:
            self.assertEqual(printed, [])
        for line in printed:
            self.assertTrue(line.startswith(f"{case}: "), line)

    def refused(self, arguments, message, constants=CONSTANTS):
        done = check(*arguments, constants=constants)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertEqual(len(done.stderr.splitlines()), 1, done.stderr)
        self.assertIn(message, done.stderr)

    # LIMITS

    def test_limit_lines_either_side(self):
        past = check(self.gds("tap_12005")).stdout
        inside = check(self.gds("tap_11995")).stdout
        self.assertGreater(float(split(past)[0]["tap_12005_tap_distance_um"]), 12.0)
        self.assertLess(float(split(inside)[0]["tap_11995_tap_distance_um"]), 12.0)

    def test_strap_pitch_from_constants(self):
        five = self.text_file("five.tcl", "set strap_pitch 5 ;# cell columns between straps\n")
        figures, notes = split(check(self.gds("straps_445"), constants=five).stdout)
        self.assertEqual(figures["straps_445_strap_pitch_misses"], "2")
        self.assertEqual(len([note for note in notes if "not 5" in note]), 2)

    # EXTRACTED NETLIST

    def netlist(self, name, transistors, ports="VSS", cell="sram11t_clean"):
        lines = [f".subckt {cell}", f"+ {ports}"]
        for index in range(transistors):
            model = "sky130_fd_pr__pfet_01v8" if index % 3 else "sky130_fd_pr__nfet_01v8"
            lines.append(f"X{index} a{index} b c VSS {model} w=0.42 l=0.15")
        lines += ["C1 a0 VSS 1f", f".ends {cell}"]
        return self.text_file(name, "\n".join(lines) + "\n")

    def test_netlist_matches(self):
        plain = check(self.gds("clean"))
        done = check("--netlist", self.netlist("same.spice", 41), self.gds("clean"))
        self.assertEqual((done.returncode, done.stderr, done.stdout), (0, "", plain.stdout))

    def test_netlist_transistor_counts(self):
        gds = self.gds("clean")
        for count in (40, 42):
            with self.subTest(transistors=count):
                self.refused(["--netlist", self.netlist(f"count{count}.spice", count), gds],
                             f"the layout holds 41 transistors and its extracted netlist")

    def test_netlist_port_without_text(self):
        self.refused(["--netlist", self.netlist("ports.spice", 41, "VSS VDD"), self.gds("clean")],
                     "port VDD of the extracted netlist")

    def test_netlist_without_tile(self):
        self.refused(["--netlist", self.netlist("other.spice", 41, cell="sram11t_other"), self.gds("clean")],
                     "has no .subckt sram11t_clean")

    def test_netlist_missing(self):
        self.refused(["--netlist", os.path.join(self.folder.name, "gone.spice"), self.gds("clean")],
                     "cannot read")

    def test_netlist_without_ends(self):
        path = self.text_file("open.spice", ".subckt sram11t_clean VSS\nX1 a b c VSS sky130_fd_pr__nfet_01v8\n")
        self.refused(["--netlist", path, self.gds("clean")], ".subckt sram11t_clean has no .ends")

    # COMMAND LINE

    def test_two_tiles(self):
        done = check(self.gds("clean"), self.gds("straps_445"))
        self.assertEqual(done.returncode, 0, done.stderr)
        figures, _ = split(done.stdout)
        self.assertEqual(len(figures), 12)
        self.assertEqual((figures["clean_strap_columns"], figures["straps_445_strap_columns"]), ("3", "4"))

    def test_one_tile_missing_of_two(self):
        missing = os.path.join(self.folder.name, "sram11t_missing.gds")
        done = check(self.gds("clean"), missing)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(len(split(done.stdout)[0]), 6)
        self.assertEqual(done.stderr.splitlines(), [f"ring_taps: {missing}: no such file"])

    def test_missing_gds(self):
        self.refused([os.path.join(self.folder.name, "sram11t_gone.gds")], "no such file")

    def test_garbled_gds(self):
        path = os.path.join(self.folder.name, "sram11t_garbled.gds")
        with open(path, "wb") as handle:
            handle.write(random.Random(7).randbytes(4096))
        self.refused([path], "cannot read as GDS")

    def test_gds_without_top_cell(self):
        self.refused([self.gds("clean", "sram11t_other")], "no cell named sram11t_other")

    def test_gds_named_after_subcell(self):
        self.refused([self.gds("clean", "sram11t_cell")], "sram11t_cell is not a top cell")

    def test_unknown_argument(self):
        self.refused(["--fast", self.gds("clean")], "unknown argument '--fast'")

    def test_no_gds(self):
        self.refused([], "no GDS given")

    def test_constants_refused(self):
        texts = {"zero.tcl": ("set strap_pitch 0\n", "'0' is not a positive integer"),
                 "word.tcl": ("set strap_pitch four\n", "'four' is not a positive integer"),
                 "fraction.tcl": ("set strap_pitch 4.5\n", "'4.5' is not a positive integer"),
                 "commented.tcl": ("# set strap_pitch 4\nset pitch 4\n", "no line 'set strap_pitch N'"),
                 "twice.tcl": ("set strap_pitch 4\nset strap_pitch 5\n", "strap_pitch is set 2 times")}
        gds = self.gds("clean")
        for name, (text, message) in texts.items():
            with self.subTest(constants=name):
                self.refused([gds], message, constants=self.text_file(name, text))
        with self.subTest(constants="missing"):
            self.refused([gds], "cannot read", constants=os.path.join(self.folder.name, "gone.tcl"))
        with self.subTest(constants="no file named"):
            self.refused([gds, "--constants"], "--constants needs a file", constants=None)
        with self.subTest(netlist="no file named"):
            self.refused([gds, "--netlist"], "--netlist needs a file")


def measured_case(case, expected, notes):
    return lambda self: self.measured(case, expected, notes)


def refused_case(case, message):
    return lambda self: self.refused([self.gds(case)], message)


for case, (expected, notes) in EXPECTED.items():
    setattr(RingTaps, f"test_{case}", measured_case(case, expected, notes))
for case, message in REFUSED.items():
    setattr(RingTaps, f"test_{case}", refused_case(case, message))


if __name__ == "__main__":
    sys.exit(harness.run(sys.modules[__name__], KNOWN_MISSES))
