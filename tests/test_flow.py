"""Known-answer tests for scripts/flow_figures.py."""
import io
import json
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import flow_figures  # noqa: E402

CASES = os.path.join(HERE, "cases")

# Route metrics as the flow writes them: the per-iteration counts must not be taken
ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 32,
    "detailedroute__route__drc_errors__iter:1": 7,
    "detailedroute__route__drc_errors": 3,
    "detailedroute__route__wirelength": 2210,
}
REPORT = {
    "finish__design__instance__count__stdcell": 77,
    "finish__design__instance__area__stdcell": 1264.64,
    "finish__design__die__area": 9347.02,
}


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


def corner_log(corner, ends, warnings=0, done=True):
    lines = [f"corner {corner}"]
    lines += [f"end {check} {endpoint} {slack}" for check, endpoint, slack in ends]
    if warnings is not None:
        lines.append(f"warnings {warnings}")
    if done:
        lines.append("done")
    return "\n".join(lines) + "\n"


BOTH = [("setup", "a/D", 1.5), ("hold", "a/D", 0.2)]


class Route(unittest.TestCase):
    def test_known_count(self):
        self.assertEqual(flow_figures.route_violations(json.dumps(ROUTE)), 3)

    def test_zero_is_read_as_zero(self):
        self.assertEqual(flow_figures.route_violations(json.dumps(dict(ROUTE, **{
            "detailedroute__route__drc_errors": 0}))), 0)

    def test_missing_key_fails(self):
        # only per-iteration counts, as a route stage that stopped early leaves
        partial = {key: value for key, value in ROUTE.items() if "iter" in key}
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.route_violations(json.dumps(partial))

    def test_garbled_log_fails(self):
        text = json.dumps(ROUTE)
        for garbled in (text[: len(text) // 2], "", "[3]"):
            with self.subTest(garbled=garbled[:20]):
                with self.assertRaises(flow_figures.FigureError):
                    flow_figures.route_violations(garbled)

    def test_count_that_is_no_count_fails(self):
        for value in ("0", 1.5, -1, None, True):
            with self.subTest(value=value):
                with self.assertRaises(flow_figures.FigureError):
                    flow_figures.route_violations(json.dumps(dict(ROUTE, **{
                        "detailedroute__route__drc_errors": value})))

    def test_sizes(self):
        self.assertEqual(flow_figures.sizes(json.dumps(REPORT)),
                         [("cells", 77), ("cell_area_um2", 1264.64), ("die_area_um2", 9347.02)])
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.sizes(json.dumps({"finish__design__die__area": 9347.02}))


class Slacks(unittest.TestCase):
    def test_known_logs(self):
        slow = flow_figures.corner_slacks(case("flow_slow.txt"), "slow")
        fast = flow_figures.corner_slacks(case("flow_fast.txt"), "fast")
        self.assertEqual(slow["setup"], (18.471773, "range_busy"))
        self.assertEqual(slow["hold"], (0.388666, "count[3]$_DFFE_PN0P_/D"))
        self.assertEqual(fast["setup"], (19.251593, "range_busy"))
        self.assertEqual(fast["hold"], (0.130278, "segl_en$_DFFE_PN0P_/RESET_B"))

    def test_worst_of_two_in_both_orders(self):
        # a negative and a positive slack, so a max or an abs picks the wrong one
        pairs = [("setup", "x/D", -0.3), ("setup", "y/D", 0.2)]
        for ends in (pairs, pairs[::-1]):
            with self.subTest(first=ends[0][1]):
                worst = flow_figures.corner_slacks(corner_log("slow", ends + BOTH[1:]), "slow")
                self.assertEqual(worst["setup"], (-0.3, "x/D"))
        pairs = [("hold", "x/D", 0.05), ("hold", "y/D", 0.1)]
        for ends in (pairs, pairs[::-1]):
            with self.subTest(first=ends[0][1]):
                worst = flow_figures.corner_slacks(corner_log("fast", BOTH[:1] + ends), "fast")
                self.assertEqual(worst["hold"], (0.05, "x/D"))

    def test_checks_are_kept_apart(self):
        # a hold slack below every setup slack must not become the setup figure
        worst = flow_figures.corner_slacks(corner_log("slow", BOTH), "slow")
        self.assertEqual(worst["setup"][0], 1.5)
        self.assertEqual(worst["hold"][0], 0.2)

    def test_wrong_corner_fails(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.corner_slacks(case("flow_fast.txt"), "slow")

    def test_truncated_log_fails(self):
        text = case("flow_slow.txt")
        cut = text[: text.index("warnings")]
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.corner_slacks(cut, "slow")
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.corner_slacks(corner_log("slow", BOTH, done=False), "slow")

    def test_garbled_line_fails(self):
        for bad in ("end setup a/D", "end setup a/D fast", "end setup a/D inf",
                    "end setup a/D nan", "end recovery a/D 1.0", "Error: no such pin"):
            with self.subTest(line=bad):
                text = corner_log("slow", BOTH).replace("done", bad + "\ndone")
                with self.assertRaises(flow_figures.FigureError):
                    flow_figures.corner_slacks(text, "slow")

    def test_text_after_done_fails(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.corner_slacks(corner_log("slow", BOTH) + "end setup b/D -5\n", "slow")

    def test_constraint_warnings_fail(self):
        text = corner_log("slow", BOTH, warnings=1).replace(
            "done", "warning Warning: There are 1 unconstrained endpoints.\ndone")
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.corner_slacks(text, "slow")
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.corner_slacks(corner_log("slow", BOTH, warnings=None), "slow")

    def test_missing_check_fails(self):
        for ends in (BOTH[:1], BOTH[1:], []):
            with self.subTest(ends=ends):
                with self.assertRaises(flow_figures.FigureError):
                    flow_figures.corner_slacks(corner_log("fast", ends), "fast")


class Command(unittest.TestCase):
    def run_main(self, paths):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = flow_figures.main(["flow_figures.py"] + paths)
        return status, out.getvalue()

    def test_prints_the_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            route = os.path.join(folder, "route.json")
            report = os.path.join(folder, "report.json")
            with open(route, "w") as handle:
                json.dump(ROUTE, handle)
            with open(report, "w") as handle:
                json.dump(REPORT, handle)
            status, text = self.run_main([route, report, os.path.join(CASES, "flow_slow.txt"),
                                          os.path.join(CASES, "flow_fast.txt")])
        self.assertEqual(status, 0)
        lines = text.splitlines()
        self.assertIn("route_violations = 3", lines)
        self.assertIn("setup_slack_ns = 18.471773", lines)
        self.assertIn("hold_slack_ns = 0.130278", lines)
        self.assertIn("hold_slack_slow_ns = 0.388666", lines)

    def test_slow_and_fast_swapped_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            route = os.path.join(folder, "route.json")
            with open(route, "w") as handle:
                json.dump(ROUTE, handle)
            status, text = self.run_main([route, route, os.path.join(CASES, "flow_fast.txt"),
                                          os.path.join(CASES, "flow_slow.txt")])
        self.assertEqual(status, 1)
        self.assertEqual(text, "")

    def test_missing_file_fails(self):
        status, text = self.run_main(["/nonexistent/route.json", "/nonexistent/report.json",
                                      os.path.join(CASES, "flow_slow.txt"),
                                      os.path.join(CASES, "flow_fast.txt")])
        self.assertEqual(status, 1)
        self.assertEqual(text, "")


if __name__ == "__main__":
    unittest.main()
