"""benches/warm_start.py: the second pass of a deck, from the first pass's operating point."""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "warm_start.py")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import warm_start  # noqa: E402

DECK = "* a deck\nv1 a 0 1\n.param warm=0\n.csparam warm={warm}\n.control\nop\n.endc\n.end\n"
OP = ("a = 1.0000000000e+00\n"
      "xdut.ni = 7.0312500000e-01\n"
      "n.xdut.x1.nsg13_hv_pmos#bi = 2.9000000000e+00\n"
      "v1#branch = -1.0000000000e-03\n"
      "vcore = -1.5e-02\n")


class WarmStart(unittest.TestCase):
    def folder(self, files):
        folder = tempfile.mkdtemp()
        for name, text in files.items():
            with open(os.path.join(folder, name), "w") as handle:
                handle.write(text)
        return folder

    def run_script(self, folder, *args):
        return subprocess.run([sys.executable, SCRIPT, *args], cwd=folder,
                              capture_output=True, text=True)

    def test_nodesets_of_every_node_and_no_device_node(self):
        folder = self.folder({"op.txt": OP})
        volts = warm_start.node_voltages(os.path.join(folder, "op.txt"))
        self.assertEqual(volts, {"a": 1.0, "xdut.ni": 0.703125, "vcore": -0.015})

    def test_later_pass_turns_the_marker_and_keeps_the_sign(self):
        text = warm_start.later_pass(DECK, {"vcore": -0.015, "a": 1.0}, 2)
        self.assertNotIn(".param warm=0", text)
        self.assertIn(".param warm=2\n.nodeset v(vcore)=-1.5000000000e-02\n.nodeset v(a)=1.0000000000e+00\n", text)
        self.assertIn("v1 a 0 1", text)

    def test_pass_number_as_ngspice_prints_it(self):
        for text, number in (("1", 1), ("2.0", 2), ("2.000000e+00", 2)):
            self.assertEqual(warm_start.pass_number(text), number)
        for text in ("1.5", "two", ""):
            with self.assertRaises(warm_start.WarmError):
                warm_start.pass_number(text)
        with self.assertRaises(warm_start.WarmError):
            warm_start.later_pass(DECK, {"a": 1.0}, 0)

    def test_script_writes_the_second_pass_of_the_one_marked_deck(self):
        folder = self.folder({"run.sp": DECK, "other.sp": "* no marker\n.end\n", "op.txt": OP})
        result = self.run_script(folder, "op.txt", "warm.sp", "1")
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(os.path.join(folder, "warm.sp")) as handle:
            text = handle.read()
        self.assertIn(".param warm=1\n", text)
        self.assertIn(".nodeset v(xdut.ni)=7.0312500000e-01", text)
        self.assertNotIn("#bi", text)

    def test_two_marked_decks_fail(self):
        folder = self.folder({"a.sp": DECK, "b.sp": DECK, "op.txt": OP})
        result = self.run_script(folder, "op.txt", "warm.sp", "1")
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(os.path.exists(os.path.join(folder, "warm.sp")))

    def test_missing_or_garbled_operating_point_fails(self):
        folder = self.folder({"run.sp": DECK, "bad.txt": "a = 1.0\nxdut.ni = nan volts\n", "empty.txt": "\n"})
        for opfile in ("missing.txt", "bad.txt", "empty.txt"):
            result = self.run_script(folder, opfile, "warm.sp", "1")
            self.assertNotEqual(result.returncode, 0, opfile)
            self.assertFalse(os.path.exists(os.path.join(folder, "warm.sp")), opfile)

    def test_a_pass_that_is_no_whole_number_fails(self):
        folder = self.folder({"run.sp": DECK, "op.txt": OP})
        for number in ("0", "1.5", "x"):
            self.assertNotEqual(self.run_script(folder, "op.txt", "warm.sp", number).returncode, 0, number)
            self.assertFalse(os.path.exists(os.path.join(folder, "warm.sp")), number)


if __name__ == "__main__":
    unittest.main()
