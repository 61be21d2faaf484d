"""The sequencer's bench finds the slips planted in copies of the RTL."""
import os
import re
import shutil
import subprocess
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")


def run_bench(patch=None):
    """Compile benches/seq_bench.sv around the model and a copy of the RTL, return its figures."""
    copy = tempfile.mkdtemp()
    try:
        for folder in ("rtl", "model", "benches"):
            shutil.copytree(os.path.join(ROOT, folder), os.path.join(copy, folder))
        if patch:
            subprocess.run(["patch", "-p1", "-F0", "-s", "-i", os.path.join(CASES, patch)],
                           cwd=copy, check=True)
        subprocess.run(["iverilog", "-g2012", "-Wall", "-I", "model", "-o", "bench.vvp",
                        "rtl/gyrail_seq.sv", "model/gyrail_model.sv", "benches/seq_bench.sv"],
                       cwd=copy, check=True, capture_output=True)
        result = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=copy, check=True,
                                capture_output=True, text=True)
    finally:
        shutil.rmtree(copy)
    figures = dict(re.findall(r"^(\w+) = ([-0-9.e+]+)$", result.stdout, re.M))
    if figures.get("bench_complete") != "1":
        raise RuntimeError("the bench did not finish:\n" + result.stdout[-2000:])
    return {name: float(value) for name, value in figures.items()}


PATCHES = (None, os.path.join("..", "faults", "seq_hand_wait_short.patch"), "seq_busy_sync_only.patch",
           "seq_ack_late.patch", "seq_segl_first.patch", "seq_no_ack_reset.patch")
RESULTS = {}


def setUpModule():
    # each run takes most of a minute in Icarus, so they run side by side
    with ThreadPoolExecutor(max_workers=len(PATCHES)) as pool:
        futures = {patch: pool.submit(run_bench, patch) for patch in PATCHES}
    for patch, future in futures.items():
        RESULTS[patch] = future


def bench(patch=None):
    return RESULTS[patch].result()


class CleanRtl(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures = bench()

    def test_no_failures(self):
        self.assertEqual(self.figures["failures"], 0)
        self.assertEqual(self.figures["unknown_outputs"], 0)

    def test_waits_at_20_mhz(self):
        self.assertAlmostEqual(self.figures["bias_wait_us"], 10.0, places=3)
        self.assertAlmostEqual(self.figures["hand_wait_us"], 5.0, places=3)
        self.assertAlmostEqual(self.figures["hand_wait_down_us"], 5.0, places=3)
        self.assertAlmostEqual(self.figures["seg_wait_us"], 10.0, places=3)

    def test_ack_falls_with_segs_off(self):
        self.assertEqual(self.figures["ack_lead_ns"], 0.0)


class PlantedSlips(unittest.TestCase):
    def test_hand_wait_one_cycle_short(self):
        figures = bench(os.path.join("..", "faults", "seq_hand_wait_short.patch"))
        self.assertGreater(figures["failures"], 0)
        self.assertAlmostEqual(figures["hand_wait_us"], 4.95, places=3)

    def test_busy_from_synchronised_request_only(self):
        self.assertGreater(bench("seq_busy_sync_only.patch")["failures"], 0)

    def test_ack_one_clock_late(self):
        self.assertGreater(bench("seq_ack_late.patch")["failures"], 0)

    def test_large_segment_before_bias(self):
        self.assertGreater(bench("seq_segl_first.patch")["failures"], 0)

    def test_ack_without_reset(self):
        self.assertGreater(bench("seq_no_ack_reset.patch")["unknown_outputs"], 0)


class BrokenInputs(unittest.TestCase):
    def run_script(self, change):
        copy = tempfile.mkdtemp()
        try:
            for folder in ("rtl", "model", "benches", "scripts"):
                shutil.copytree(os.path.join(ROOT, folder), os.path.join(copy, folder))
            change(copy)
            return subprocess.run(["bash", "scripts/seq_bench.sh", os.path.join(copy, "out")],
                                  cwd=copy, capture_output=True, text=True)
        finally:
            shutil.rmtree(copy)

    def test_missing_model_fails(self):
        result = self.run_script(lambda copy: os.remove(os.path.join(copy, "model", "gyrail_model.sv")))
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_rtl_fails(self):
        def garble(copy):
            with open(os.path.join(copy, "rtl", "gyrail_seq.sv"), "a") as handle:
                handle.write("module broken (\n")
        result = self.run_script(garble)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("does not compile", result.stderr)


if __name__ == "__main__":
    unittest.main()
