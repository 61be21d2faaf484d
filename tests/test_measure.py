"""Known-answer tests for benches/measure.py."""
import cmath
import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout, redirect_stderr

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def dip(depth, step=20e-6, width=2e-6, level=1.2, points=2001, stop=60e-6):
    """Flat level with a triangular dip of `depth` (negative: a bump) starting at `step`."""
    times = [stop * index / (points - 1) for index in range(points)]
    values = []
    for t in times:
        if step <= t <= step + width:
            share = 1 - abs(t - step - width / 2) / (width / 2)
            values.append(level - depth * share)
        else:
            values.append(level)
    return times, values


def write(folder, name, rows):
    with open(os.path.join(folder, name), "w") as handle:
        for row in rows:
            handle.write(" ".join(str(value) for value in row) + "\n")


class Waveforms(unittest.TestCase):
    def test_undershoot_known_depth(self):
        times, values = dip(0.1)
        self.assertAlmostEqual(measure.undershoot(times, values, 20e-6), 0.1, delta=1e-3)

    def test_undershoot_ignores_a_bump(self):
        # a swapped sign must not read as an undershoot
        times, values = dip(-0.1)
        self.assertAlmostEqual(measure.undershoot(times, values, 20e-6), 0.0, delta=1e-4)
        self.assertAlmostEqual(measure.overshoot(times, values, 20e-6), 0.1, delta=1e-3)

    def test_undershoot_before_the_step_is_not_counted(self):
        # a dip that ends before the step is outside the window
        times, values = dip(0.1, step=10e-6)
        self.assertAlmostEqual(measure.undershoot(times, values, 20e-6), 0.0, delta=1e-6)

    def test_settled_level_is_time_weighted(self):
        times = [0.0, 1.0, 3.0]
        values = [0.0, 1.0, 1.0]
        # 0.5 over the first second, 1 over the next two
        self.assertAlmostEqual(measure.settled_level(times, values, 0.0, 3.0), 2.5 / 3)

    def test_settle_time_takes_the_last_entry(self):
        times = [0, 1, 2, 3, 4, 5, 6]
        values = [0.0, 1.2, 1.3, 1.2, 1.2, 1.2, 1.2]
        # enters at 1, leaves at 2, enters again at 3
        self.assertEqual(measure.settle_time(times, values, 0.5, 1.14, 1.26), 2.5)

    def test_settle_time_fails_when_never_settled(self):
        with self.assertRaises(measure.MeasureError):
            measure.settle_time([0, 1, 2], [0.0, 0.5, 1.0], 0, 1.14, 1.26)

    def test_worst_error_in_both_orders(self):
        times = [0, 1, 2, 3, 4, 5]
        values = [1.21, 1.21, 0, 0, 1.17, 1.17]
        first = measure.worst_error(times, values, [(0, 1), (4, 5)], 1.2)
        second = measure.worst_error(times, values, [(4, 5), (0, 1)], 1.2)
        self.assertAlmostEqual(first, 0.03)
        self.assertAlmostEqual(second, 0.03)
        values = [1.17, 1.17, 0, 0, 1.21, 1.21]
        self.assertAlmostEqual(measure.worst_error(times, values, [(0, 1), (4, 5)], 1.2), 0.03)

    def test_deviation_both_signs(self):
        times = [0, 1, 2, 3]
        self.assertAlmostEqual(measure.deviation(times, [1.2, 1.25, 1.18, 1.2], 0, 3, 1.2), 0.05)
        self.assertAlmostEqual(measure.deviation(times, [1.2, 1.15, 1.22, 1.2], 0, 3, 1.2), 0.05)


class LoopGain(unittest.TestCase):
    @staticmethod
    def two_pole(gain, pole1, pole2, freqs):
        return [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in freqs]

    @staticmethod
    def sweep(start=0.1, stop=1e10, per_decade=200):
        count = int(per_decade * math.log10(stop / start)) + 1
        return [start * 10 ** (index / per_decade) for index in range(count)]

    def exact_margin(self, gain, pole1, pole2):
        # solve |T| = 1 by bisection on log frequency
        low, high = math.log(pole1 / 10), math.log(1e12)
        for _ in range(200):
            middle = (low + high) / 2
            f = math.exp(middle)
            if abs(gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))) > 1:
                low = middle
            else:
                high = middle
        f = math.exp(low)
        return 180 - math.degrees(math.atan(f / pole1) + math.atan(f / pole2))

    def test_two_pole_margin(self):
        freqs = self.sweep()
        for pole2 in (1e6, 3e6, 1e7):
            gain = self.two_pole(1000, 1e3, pole2, freqs)
            expected = self.exact_margin(1000, 1e3, pole2)
            self.assertAlmostEqual(measure.phase_margin(freqs, gain), expected, delta=0.5)

    def test_margin_tells_a_factor_two_in_the_second_pole(self):
        freqs = self.sweep()
        near = measure.phase_margin(freqs, self.two_pole(1000, 1e3, 1e6, freqs))
        far = measure.phase_margin(freqs, self.two_pole(1000, 1e3, 2e6, freqs))
        self.assertGreater(far - near, 10)

    def test_positive_feedback_has_no_margin(self):
        freqs = self.sweep()
        gain = [-value for value in self.two_pole(1000, 1e3, 1e7, freqs)]
        self.assertLess(measure.phase_margin(freqs, gain), 5)

    def test_band_pass_loop_counts_the_falling_crossing(self):
        # the fast loop with the slow loop closed: a zero at DC, poles at 1 kHz and 10 MHz
        freqs = self.sweep()
        gain = [1000 * (1j * f / 1e3) / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e3) * (1 + 1j * f / 1e7))
                for f in freqs]
        margin = measure.phase_margin(freqs, gain)
        self.assertTrue(0 < margin < 180)
        # at the falling crossing near 1 MHz the 10 MHz pole costs about 5.7 degrees and the
        # 1 kHz pole pair, net of the zero, about 90 degrees
        self.assertAlmostEqual(margin, 180 - 90 - 5.7, delta=2)

    def test_margin_past_minus_180(self):
        # three poles at 1 kHz with a gain of 1000 cross unity near 10 kHz, where the
        # phase is -3 atan(9.95) = -252.8 degrees: a margin of -72.8
        freqs = self.sweep()
        gain = [1000 / (1 + 1j * f / 1e3) ** 3 for f in freqs]
        self.assertAlmostEqual(measure.phase_margin(freqs, gain), -72.8, delta=1)

    def test_loop_below_one_fails(self):
        freqs = self.sweep()
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(freqs, self.two_pole(0.5, 1e3, 1e7, freqs))

    def test_double_injection_recovers_the_loop(self):
        # with an ideal current side (Ti very large) T equals Tv
        for tv in (10 + 0j, -3 + 4j):
            self.assertTrue(cmath.isclose(measure.loop_gain(tv, 1e15), tv, rel_tol=1e-9))
        # equal return ratios give (T' - 1) / 2
        self.assertTrue(cmath.isclose(measure.loop_gain(9, 9), 4))


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def run_bench(self, name):
        out, err = io.StringIO(), io.StringIO()
        old = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = self.folder
        try:
            with redirect_stdout(out), redirect_stderr(err):
                code = measure.main(["measure.py", name])
        finally:
            if old is None:
                del os.environ["SIGNOFF_DIR"]
            else:
                os.environ["SIGNOFF_DIR"] = old
        figures = {}
        for line in out.getvalue().splitlines():
            key, value = line.split(" = ")
            figures[key] = float(value)
        return code, figures

    def regulating(self, check, offset=0.0, stop=2e-3):
        """VFB held `offset` off VREF, and the check time added to params.txt."""
        write(self.folder, "vfb.dat", [(0, offset), (stop, offset)])
        with open(os.path.join(self.folder, "params.txt"), "a") as handle:
            handle.write(f"vfb_check {check}\n")

    def test_missing_file_fails(self):
        for bench in ("startup", "undershoot", "iq", "dc", "stability", "psrr", "range_change", "scenario",
                      "windup", "ringing"):
            code, figures = self.run_bench(bench)
            self.assertEqual(code, 1, bench)
            self.assertEqual(figures, {}, bench)

    def test_garbled_wave_fails(self):
        write(self.folder, "vcore.dat", [(0, 1.2), (1e-6, "x")])
        write(self.folder, "params.txt", [("t_step", 20e-6)])
        self.assertEqual(self.run_bench("undershoot")[0], 1)
        write(self.folder, "vcore.dat", [(0, 1.2, 3), (1e-6, 1.2, 3)])
        self.assertEqual(self.run_bench("undershoot")[0], 1)
        write(self.folder, "vcore.dat", [(0, 1.2), (1e-6, "nan")])
        self.assertEqual(self.run_bench("undershoot")[0], 1)
        write(self.folder, "vcore.dat", [(1e-6, 1.2), (0, 1.2)])
        self.assertEqual(self.run_bench("undershoot")[0], 1)

    def test_undershoot_bench(self):
        times, values = dip(0.08)
        write(self.folder, "vcore.dat", zip(times, values))
        write(self.folder, "params.txt", [("t_step", 20e-6), ("t_after", 30e-6)])
        self.regulating(20e-6)
        code, figures = self.run_bench("undershoot")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["undershoot_mv"], 80, delta=1)
        self.assertAlmostEqual(figures["settled_v"], 1.2, delta=1e-6)

    def test_undershoot_recovery(self):
        # 1.2 V, then just after 20 us a 100 mV jump that decays with 10 us: 100 exp(-2) = 13.5 mV at 40 us
        times = [index * 1e-8 for index in range(6001)]
        for sign in (-1, 1):
            values = [1.2 if index <= 2000 else 1.2 + sign * 0.1 * math.exp(-(t - 20e-6) / 10e-6)
                      for index, t in enumerate(times)]
            write(self.folder, "vcore.dat", zip(times, values))
            write(self.folder, "params.txt", [("t_step", 20e-6), ("t_after", 40e-6), ("t_recover", 20e-6)])
            self.regulating(20e-6)
            code, figures = self.run_bench("undershoot")
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["recovery_mv"], 100 * math.exp(-2), delta=0.05)
        # a decay of 5 us reads 1.8 mV, so a factor of two in time is caught
        values = [1.2 if index <= 2000 else 1.2 - 0.1 * math.exp(-(t - 20e-6) / 5e-6) for index, t in enumerate(times)]
        write(self.folder, "vcore.dat", zip(times, values))
        self.assertAlmostEqual(self.run_bench("undershoot")[1]["recovery_mv"], 100 * math.exp(-4), delta=0.05)
        # no recovery figure unless asked for, and none past the run
        write(self.folder, "params.txt", [("t_step", 20e-6)])
        self.regulating(20e-6)
        self.assertNotIn("recovery_mv", self.run_bench("undershoot")[1])
        write(self.folder, "params.txt", [("t_step", 20e-6), ("t_recover", 50e-6)])
        self.regulating(20e-6)
        self.assertEqual(self.run_bench("undershoot")[0], 1)

    def test_startup_bench(self):
        times = [index * 1e-6 for index in range(1001)]
        values = [min(1.2, max(0.0, (t - 10e-6) * 1e4)) for t in times]
        write(self.folder, "vcore.dat", zip(times, values))
        write(self.folder, "params.txt", [("t_enable", 10e-6)])
        code, figures = self.run_bench("startup")
        self.assertEqual(code, 0)
        # 1.14 V is reached 114 us after enable
        self.assertAlmostEqual(figures["wake_us"], 114, delta=1.5)
        self.assertAlmostEqual(figures["vcore_settled_v"], 1.2, delta=1e-6)

    def test_startup_never_settled_fails_the_row(self):
        times = [index * 1e-6 for index in range(1001)]
        values = [min(0.82, max(0.0, (t - 10e-6) * 1e4)) for t in times]
        write(self.folder, "vcore.dat", zip(times, values))
        write(self.folder, "params.txt", [("t_enable", 10e-6)])
        code, figures = self.run_bench("startup")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["vcore_settled_v"], 0.82, delta=1e-6)
        # the run's length after enable, above any wake limit shorter than the run
        self.assertAlmostEqual(figures["wake_us"], 990, delta=1e-6)

    def test_iq_bench(self):
        times = [index * 1e-6 for index in range(301)]
        current = [2.5e-6 if t < 150e-6 else 40e-6 for t in times]
        write(self.folder, "iin.dat", zip(times, current))
        write(self.folder, "params.txt", [("low_start", 60e-6), ("low_stop", 100e-6),
                                          ("high_start", 260e-6), ("high_stop", 300e-6)])
        self.regulating(100e-6)
        code, figures = self.run_bench("iq")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["iq_low_ua"], 2.5, delta=1e-6)
        self.assertAlmostEqual(figures["iq_high_ua"], 40, delta=1e-6)

    def test_dc_bench_in_both_orders(self):
        rows = [("l0", 1.19, 0.4, 1e-6, 0), ("h3m", 1.25, 0.5, 0, 3e-3)]
        for order in (rows, rows[::-1]):
            write(self.folder, "dc.txt", order)
            code, figures = self.run_bench("dc")
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["vcore_min_v"], 1.19)
            self.assertAlmostEqual(figures["vcore_max_v"], 1.25)

    def test_dc_bench_garbled(self):
        write(self.folder, "dc.txt", [("l0", 1.19, 0.4), ("h0", "oops", 0.4)])
        self.assertEqual(self.run_bench("dc")[0], 1)

    def test_psrr_bench(self):
        # 20 dB/decade from -60 dB at 1 kHz: -40 dB at 10 kHz
        freqs = [1e2 * 10 ** (index / 10) for index in range(41)]
        rows = []
        for f in freqs:
            ratio = 1e-3 * f / 1e3
            rows.append((f, ratio, f, 0.0))
        write(self.folder, "psrr.dat", rows)
        code, figures = self.run_bench("psrr")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["psrr_10k_db"], 40, delta=0.1)

    def test_scenario_windows(self):
        times = [index * 1e-6 for index in range(101)]
        values = [1.2] * 101
        values[30] = 1.25
        values[70] = 1.13
        write(self.folder, "vcore.dat", zip(times, values))
        write(self.folder, "windows.txt", [("settle", 20e-6, 40e-6), ("settle", 60e-6, 80e-6)])
        write(self.folder, "params.txt", [])
        self.regulating(20e-6)
        code, figures = self.run_bench("scenario")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["vcore_error_mv"], 70, delta=1e-6)
        write(self.folder, "windows.txt", [("settle", 60e-6, 80e-6), ("settle", 20e-6, 40e-6)])
        self.assertAlmostEqual(self.run_bench("scenario")[1]["vcore_error_mv"], 70, delta=1e-6)
        write(self.folder, "windows.txt", [("settle", 80e-6, 60e-6)])
        self.assertEqual(self.run_bench("scenario")[0], 1)

    def test_range_change_bench(self):
        times = [index * 1e-6 for index in range(301)]
        values = [1.2] * 301
        values[40] = 1.24
        values[200] = 1.15
        write(self.folder, "vcore.dat", zip(times, values))
        write(self.folder, "params.txt", [("t_up", 20e-6), ("t_down", 150e-6), ("t_end", 300e-6)])
        self.regulating(20e-6)
        code, figures = self.run_bench("range_change")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["vcore_dev_mv"], 50, delta=1e-6)
        self.assertAlmostEqual(figures["vcore_dev_up_mv"], 40, delta=1e-6)
        self.assertAlmostEqual(figures["vcore_dev_down_mv"], 50, delta=1e-6)

    def test_vfb_off_vref_fails_the_run(self):
        times, values = dip(0.08)
        write(self.folder, "vcore.dat", zip(times, values))
        for offset, code in ((2e-3, 0), (-2e-3, 0), (4e-3, 1), (-4e-3, 1)):
            write(self.folder, "params.txt", [("t_step", 20e-6)])
            self.regulating(20e-6, offset)
            self.assertEqual(self.run_bench("undershoot")[0], code, offset)

    def test_vfb_check_missing_fails(self):
        times, values = dip(0.08)
        write(self.folder, "vcore.dat", zip(times, values))
        write(self.folder, "params.txt", [("t_step", 20e-6)])
        write(self.folder, "vfb.dat", [(0, 0), (1e-3, 0)])
        self.assertEqual(self.run_bench("undershoot")[0], 1)
        os.remove(os.path.join(self.folder, "vfb.dat"))
        self.regulating(20e-6)
        os.remove(os.path.join(self.folder, "vfb.dat"))
        self.assertEqual(self.run_bench("undershoot")[0], 1)

    def test_windup_bench(self):
        # held at 20 mV, released at 100 us, a bump to 1.25 V after it
        times = [index * 1e-6 for index in range(301)]
        values = [1.2 if t < 20e-6 else 0.02 if t < 100e-6 else 1.2 for t in times]
        values[150] = 1.25
        write(self.folder, "vcore.dat", zip(times, values))
        write(self.folder, "params.txt", [("t_release", 100e-6)])
        self.regulating(20e-6)
        code, figures = self.run_bench("windup")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["windup_peak_v"], 1.25, delta=1e-6)
        self.assertAlmostEqual(figures["short_v"], 0.02, delta=1e-6)

    def test_ringing_bench_in_both_windows(self):
        times = [index * 5e-8 for index in range(6001)]
        quiet = [1.2] * 6001
        ringing = [1.2 + 0.005 * math.sin(2 * math.pi * 1e6 * t) for t in times]
        for rest, step, expected in ((ringing, quiet, (10, 0)), (quiet, ringing, (0, 10))):
            values = [rest[index] if t < 150e-6 else step[index] for index, t in enumerate(times)]
            write(self.folder, "vcore.dat", zip(times, values))
            write(self.folder, "params.txt", [("rest_start", 100e-6), ("rest_stop", 140e-6),
                                              ("step_start", 250e-6), ("step_stop", 290e-6)])
            self.regulating(140e-6)
            code, figures = self.run_bench("ringing")
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["ring_rest_mv"], expected[0], delta=0.05)
            self.assertAlmostEqual(figures["ring_step_mv"], expected[1], delta=0.05)
            self.assertAlmostEqual(figures["ring_mv"], 10, delta=0.05)

    def test_stability_bench(self):
        freqs = LoopGain.sweep(1, 1e10, 20)
        tv = LoopGain.two_pole(1000, 1e3, 3e6, freqs)
        rows = [(f, v.real, f, v.imag, f, 1e15, f, 0.0) for f, v in zip(freqs, tv)]
        write(self.folder, "loop_fast_1.dat", rows)
        write(self.folder, "loop_slow_1.dat", rows)
        code, figures = self.run_bench("stability")
        self.assertEqual(code, 0)
        expected = LoopGain().exact_margin(1000, 1e3, 3e6)
        self.assertAlmostEqual(figures["pm_fast_deg"], expected, delta=1)

    def stability_lines(self):
        out = io.StringIO()
        os.environ["SIGNOFF_DIR"] = self.folder
        try:
            with redirect_stdout(out), redirect_stderr(io.StringIO()):
                code = measure.main(["measure.py", "stability"])
        finally:
            del os.environ["SIGNOFF_DIR"]
        return code, [(key, float(value)) for key, value in
                      (line.split(" = ") for line in out.getvalue().splitlines())]

    def test_stability_bench_prints_every_capacitor_in_its_order(self):
        # a second pole at 3 MHz and at 30 MHz: about 18 and 63 deg, in the files' order both ways
        freqs = LoopGain.sweep(1, 1e10, 20)
        loops = {pole: [(f, v.real, f, v.imag, f, 1e15, f, 0.0) for f, v in
                        zip(freqs, LoopGain.two_pole(1000, 1e3, pole, freqs))] for pole in (3e6, 3e7)}
        for first, second in ((3e6, 3e7), (3e7, 3e6)):
            for case, pole in ((1, first), (2, second)):
                write(self.folder, f"loop_fast_{case}.dat", loops[pole])
                write(self.folder, f"loop_slow_{case}.dat", loops[pole])
            code, lines = self.stability_lines()
            self.assertEqual(code, 0)
            margins = [value for key, value in lines if key == "pm_fast_deg"]
            self.assertEqual(len(margins), 2)
            for margin, pole in zip(margins, (first, second)):
                self.assertAlmostEqual(margin, LoopGain().exact_margin(1000, 1e3, pole), delta=1)

    def test_stability_bench_fails_without_the_first_or_with_half_a_pair(self):
        freqs = LoopGain.sweep(1, 1e10, 20)
        rows = [(f, v.real, f, v.imag, f, 1e15, f, 0.0) for f, v in zip(freqs, LoopGain.two_pole(1000, 1e3, 3e6, freqs))]
        self.assertEqual(self.run_bench("stability")[0], 1)
        write(self.folder, "loop_fast_1.dat", rows)
        write(self.folder, "loop_slow_1.dat", rows)
        write(self.folder, "loop_fast_2.dat", rows)
        self.assertEqual(self.run_bench("stability")[0], 1)

    def test_stability_bench_fails_a_dead_slow_loop(self):
        # a slow loop of 30 dB is not regulating, 50 dB is; the fast loop may have either
        freqs = LoopGain.sweep(1, 1e10, 20)
        for slow_gain, code in ((10 ** 1.5, 1), (10 ** 2.5, 0)):
            fast = LoopGain.two_pole(1000, 1e3, 3e6, freqs)
            slow = LoopGain.two_pole(slow_gain, 1e3, 3e6, freqs)
            write(self.folder, "loop_fast_1.dat", [(f, v.real, f, v.imag, f, 1e15, f, 0.0) for f, v in zip(freqs, fast)])
            write(self.folder, "loop_slow_1.dat", [(f, v.real, f, v.imag, f, 1e15, f, 0.0) for f, v in zip(freqs, slow)])
            self.assertEqual(self.run_bench("stability")[0], code)

def write_raw(folder, name, names, points, title="Noise"):
    """An ngspice ASCII raw file with one value a line, as `write` makes it."""
    lines = [f"Title: {title}", "Plotname: noise", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{label}\tvoltage^2" for index, label in enumerate(names)]
    lines.append("Values:")
    for number, point in enumerate(points):
        lines.append(f" {number}\t{point[0]!r}")
        lines += [f"\t{value!r}" for value in point[1:]]
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


class Noise(unittest.TestCase):
    """A flat 1e-14 V^2/Hz from 10 Hz to 100 kHz, shared by a MOS, the divider and RG."""

    DENSITY = 1e-14
    SHARES = {"n.xdut.xea.x1.nsg13_hv_nmos_idid": 0.5, "n.xdut.xea.x1.nsg13_hv_nmos_flicker": 0.2,
              "n.xdut.xdiv.xru0.nr1_body thermal noise": 0.2, "n.xdut.xgdrv.x22.nr1_body thermal noise": 0.1}

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def write_case(self, shares=None, band_total=None, spectrum=None, vfb=0.6002):
        shares = self.SHARES if shares is None else shares
        freqs = [10 * 10 ** (index / 20) for index in range(81)]
        write(self.folder, "spectrum.dat", spectrum or [(f, self.DENSITY) for f in freqs])
        write(self.folder, "op.txt", [("vfb", vfb), ("vref", 0.6), ("vcore", 1.2)])
        power = self.DENSITY * (1e5 - 10)
        devices = sorted({key.rpartition("_")[0] for key in shares if key.endswith(("idid", "flicker"))}
                         | {key.partition("_")[0] for key in shares if ".nr1_" in key})

        def plot(prefix, total, scale):
            names = [prefix.rstrip("_")] + [prefix + device for device in devices] + [prefix + key for key in shares]
            # device totals are deliberately wrong, as ngspice writes them for OSDI devices
            return names, [total] + [1.0] * len(devices) + [share * scale for share in shares.values()]

        band_total = power if band_total is None else band_total
        names, values = plot("onoise_total_", band_total, band_total)
        names[0] = "onoise_total"
        write_raw(self.folder, "band.raw", ["inoise_total"] + names, [[1.0] + values])
        spot_names, points = None, []
        for f in (10, 100, 1e3, 1e4, 1e5):
            spot_names, values = plot("onoise_", self.DENSITY, self.DENSITY)
            spot_names[0] = "onoise_spectrum"
            points.append([f] + values)
        write_raw(self.folder, "spot.raw", ["frequency"] + spot_names, points)

    def run_noise(self):
        return Files.run_bench(self, "noise")

    def test_power_law_integral(self):
        freqs = [10 * 10 ** (index / 20) for index in range(81)]
        flat = measure.power_law_integral(freqs, [1e-14] * 81, 10, 1e5)
        self.assertAlmostEqual(flat / (1e-14 * (1e5 - 10)), 1, delta=1e-9)
        pink = measure.power_law_integral(freqs, [1e-12 / f for f in freqs], 10, 1e5)
        self.assertAlmostEqual(pink / (1e-12 * math.log(1e4)), 1, delta=1e-9)
        steep = measure.power_law_integral(freqs, [1e-8 / f ** 2 for f in freqs], 100, 1e3)
        self.assertAlmostEqual(steep / (1e-8 * (1 / 100 - 1 / 1e3)), 1, delta=1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.power_law_integral(freqs, [1e-14] * 81, 1, 1e5)

    def test_known_noise(self):
        self.write_case()
        code, figures = self.run_noise()
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["noise_uv_rms"], 1e6 * math.sqrt(1e-14 * (1e5 - 10)), delta=0.01)
        self.assertAlmostEqual(figures["noise_1k_nv"], 100, delta=0.01)
        self.assertAlmostEqual(figures["noise_10k_nv"], 100, delta=0.01)
        self.assertEqual(figures["noise_negative_sources"], 0)
        self.assertAlmostEqual(figures["noise_rhigh_share_pct"], 30, delta=0.01)
        self.assertAlmostEqual(figures["noise_rhigh_uv_rms"], figures["noise_uv_rms"] * math.sqrt(0.3), delta=0.01)
        self.assertAlmostEqual(figures["noise_div_1k_nv"], 100 * math.sqrt(0.2), delta=0.01)

    def test_falling_spectrum_reads_each_frequency(self):
        freqs = [10 * 10 ** (index / 20) for index in range(81)]
        self.write_case(spectrum=[(f, 1e-10 / f) for f in freqs], band_total=1e-10 * math.log(1e4))
        code, figures = self.run_noise()
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["noise_1k_nv"], 1e9 * math.sqrt(1e-13), delta=0.01)
        self.assertAlmostEqual(figures["noise_10k_nv"], 1e9 * math.sqrt(1e-14), delta=0.01)
        self.assertAlmostEqual(figures["noise_uv_rms"], 1e6 * math.sqrt(1e-10 * math.log(1e4)), delta=0.01)

    def test_negative_source_fails(self):
        shares = dict(self.SHARES)
        shares["n.xdut.xea.x1.nsg13_hv_nmos_idid"] = 0.9
        shares["n.xdut.xea.x1.nsg13_hv_nmos_flicker"] = -0.2
        self.write_case(shares)
        code, figures = self.run_noise()
        self.assertEqual(code, 1)
        self.assertEqual(figures["noise_negative_sources"], 6)
        self.assertNotIn("noise_rhigh_uv_rms", figures)

    def test_silent_rhigh_fails(self):
        shares = dict(self.SHARES)
        shares["n.xdut.xea.x1.nsg13_hv_nmos_idid"] = 0.8
        shares["n.xdut.xdiv.xru0.nr1_body thermal noise"] = 0.0
        shares["n.xdut.xgdrv.x22.nr1_body thermal noise"] = 0.0
        self.write_case(shares)
        self.assertEqual(self.run_noise()[0], 1)
        shares = {key: value for key, value in self.SHARES.items() if ".nr1_" not in key}
        shares["n.xdut.xea.x1.nsg13_hv_nmos_idid"] = 0.8
        self.write_case(shares)
        self.assertEqual(self.run_noise()[0], 1)

    def test_sources_that_miss_the_total_fail(self):
        shares = dict(self.SHARES)
        shares["n.xdut.xea.x1.nsg13_hv_nmos_idid"] = 0.25
        self.write_case(shares)
        self.assertEqual(self.run_noise()[0], 1)

    def test_ngspice_total_must_agree(self):
        # the generators add to the band total, which is twice the spectrum's
        self.write_case(band_total=2 * self.DENSITY * (1e5 - 10))
        self.assertEqual(self.run_noise()[0], 1)

    def test_off_regulation_fails(self):
        self.write_case(vfb=0.605)
        self.assertEqual(self.run_noise()[0], 1)

    def test_missing_and_garbled_fail(self):
        for name in ("spectrum.dat", "band.raw", "spot.raw", "op.txt"):
            self.write_case()
            os.remove(os.path.join(self.folder, name))
            self.assertEqual(self.run_noise()[0], 1, name)
        self.write_case()
        with open(os.path.join(self.folder, "band.raw")) as handle:
            text = handle.read()
        with open(os.path.join(self.folder, "band.raw"), "w") as handle:
            handle.write(text.replace("No. Points: 1", "No. Points: 2"))
        self.assertEqual(self.run_noise()[0], 1)
        with open(os.path.join(self.folder, "band.raw"), "w") as handle:
            handle.write(text.rstrip("\n").rpartition("\n")[0] + "\n\tnan\n")
        self.assertEqual(self.run_noise()[0], 1)
        self.write_case(spectrum=[(10, 1e-14), (1e3, 1e-14)])
        self.assertEqual(self.run_noise()[0], 1)
        self.write_case(spectrum=[(1e5, 1e-14), (10, 1e-14)])
        self.assertEqual(self.run_noise()[0], 1)


class Datasheet(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def run_bench(self, name):
        return Files.run_bench(self, name)

    def regulating(self, check, offset=0.0, stop=2e-3):
        Files.regulating(self, check, offset, stop)

    def test_missing_files_fail(self):
        for bench in ("noise", "line", "settling", "regulation"):
            code, figures = self.run_bench(bench)
            self.assertEqual(code, 1, bench)
            self.assertEqual(figures, {}, bench)

    def test_psrr_at_three_frequencies(self):
        # 20 dB/decade from -60 dB at 1 kHz
        freqs = [1e2 * 10 ** (index / 10) for index in range(51)]
        write(self.folder, "psrr.dat", [(f, 1e-3 * f / 1e3, f, 0.0) for f in freqs])
        code, figures = self.run_bench("psrr")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["psrr_1k_db"], 60, delta=0.1)
        self.assertAlmostEqual(figures["psrr_10k_db"], 40, delta=0.1)
        self.assertAlmostEqual(figures["psrr_100k_db"], 20, delta=0.1)

    @staticmethod
    def recovery(sign, tau=20e-6, stop=300e-6, drift=0.0):
        """1.2 V, then at 20 us a jump of 100 mV that decays with tau, and an optional late ramp."""
        times = [index * 1e-7 for index in range(int(stop / 1e-7) + 1)]
        values = [1.2 if t < 20e-6 else 1.2 + sign * 0.1 * math.exp(-(t - 20e-6) / tau) + drift * t for t in times]
        return times, values

    def test_settling_known_time_both_signs(self):
        # within 12 mV once 0.1 exp(-x / tau) < 0.012: x = tau ln(8.33) = 42.4 us
        for sign in (-1, 1):
            times, values = self.recovery(sign)
            write(self.folder, "vcore.dat", zip(times, values))
            write(self.folder, "params.txt", [("t_step", 20e-6)])
            self.regulating(20e-6)
            code, figures = self.run_bench("settling")
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["settle_us"], 20 * math.log(0.1 / 0.012), delta=0.2)
            self.assertAlmostEqual(figures["settle_final_v"], 1.2, delta=1e-6)
            self.assertAlmostEqual(figures["settle_undershoot_mv"], 100 if sign < 0 else 0, delta=1)

    def test_settling_still_moving_fails(self):
        times, values = self.recovery(-1, tau=200e-6)
        write(self.folder, "vcore.dat", zip(times, values))
        write(self.folder, "params.txt", [("t_step", 20e-6)])
        self.regulating(20e-6)
        self.assertEqual(self.run_bench("settling")[0], 1)

    LINE_WINDOWS = [("step", 50e-6, 450e-6), ("step", 700e-6, 1100e-6), ("dip", 1550e-6, 1950e-6)]

    def line_wave(self, bumps, windows=None, stop=2000):
        """1.2 V sampled each microsecond, with `bumps` {microsecond: volts} added."""
        times = [index * 1e-6 for index in range(stop + 1)]
        values = [1.2] * (stop + 1)
        for at, bump in bumps.items():
            values[at] += bump
        write(self.folder, "vcore.dat", zip(times, values))
        write(self.folder, "windows.txt", windows or self.LINE_WINDOWS)
        write(self.folder, "params.txt", [])
        self.regulating(50e-6)

    def test_line_each_kind_and_sign(self):
        # a rise in one swing and a fall in the other, and the dip's own pair
        self.line_wave({60: 0.07, 720: -0.05, 1560: -0.09, 1760: 0.02})
        code, figures = self.run_bench("line")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["line_step_min_v"], 1.15, delta=1e-9)
        self.assertAlmostEqual(figures["line_step_max_v"], 1.27, delta=1e-9)
        self.assertAlmostEqual(figures["line_step_dev_mv"], 70, delta=1e-6)
        self.assertAlmostEqual(figures["line_dip_min_v"], 1.11, delta=1e-9)
        self.assertAlmostEqual(figures["line_dip_max_v"], 1.22, delta=1e-9)
        self.assertAlmostEqual(figures["line_dip_dev_mv"], 90, delta=1e-6)

    def test_line_worst_in_both_orders(self):
        for bumps in ({100: -0.03, 800: -0.06}, {100: -0.06, 800: -0.03}):
            for windows in (self.LINE_WINDOWS, self.LINE_WINDOWS[::-1]):
                self.line_wave(bumps, windows)
                figures = self.run_bench("line")[1]
                self.assertAlmostEqual(figures["line_step_min_v"], 1.14, delta=1e-9)
                self.assertAlmostEqual(figures["line_step_dev_mv"], 60, delta=1e-6)

    def test_line_load_ramps_are_not_counted(self):
        # a deep dip between the windows, where the load moves, reads nowhere
        self.line_wave({500: -0.3, 1200: 0.3})
        figures = self.run_bench("line")[1]
        self.assertAlmostEqual(figures["line_step_min_v"], 1.2, delta=1e-9)
        self.assertAlmostEqual(figures["line_dip_max_v"], 1.2, delta=1e-9)

    def test_line_bad_windows_fail(self):
        # no dip window, a window past the run, an unknown kind, an empty window
        for windows in ([("step", 50e-6, 450e-6)],
                        [("step", 50e-6, 450e-6), ("dip", 1550e-6, 2500e-6)],
                        [("step", 50e-6, 450e-6), ("dip", 1550e-6, 1950e-6), ("ramp", 1e-4, 2e-4)],
                        [("step", 450e-6, 50e-6), ("dip", 1550e-6, 1950e-6)]):
            self.line_wave({}, windows)
            self.assertEqual(self.run_bench("line")[0], 1, windows)
        self.line_wave({})
        os.remove(os.path.join(self.folder, "windows.txt"))
        self.assertEqual(self.run_bench("line")[0], 1)

    REGULATION = [
        # supply hirange vin iload vcore_offset vfb_error, VCORE written out here
        (0, 0, 3.0, 0, 1.2010, 1e-4), (0, 0, 3.0, 50e-6, 1.2000, 1e-4),
        (2.0, 0, 2.0, 0, 1.2000, 1e-4), (2.0, 0, 2.0, 50e-6, 1.1990, 1e-4),
        (3.3, 0, 3.3, 0, 1.2013, 1e-4), (3.3, 0, 3.3, 50e-6, 1.2016, 1e-4),
        (0, 1, 3.0, 0, 1.2010, 1e-4), (0, 1, 2.998, 3e-3, 1.1980, 1e-4),
        (2.0, 1, 2.0, 0, 1.2000, 1e-4), (2.0, 1, 1.998, 3e-3, 1.1980, 1e-4),
        (3.3, 1, 3.3, 0, 1.2026, 1e-4), (3.3, 1, 3.298, 3e-3, 1.1967, 1e-4),
    ]
    REGULATION = [row[:4] + (round(row[4] - 1.2, 6),) + row[5:] for row in REGULATION]

    def test_regulation_known_answer_in_any_order(self):
        for rows in (self.REGULATION, self.REGULATION[::-1]):
            write(self.folder, "regulation.txt", rows)
            code, figures = self.run_bench("regulation")
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["load_reg_low_mv"], 1.0, delta=1e-6)
            self.assertAlmostEqual(figures["load_reg_low_mv_per_ma"], 20.0, delta=1e-6)
            self.assertAlmostEqual(figures["load_reg_high_mv"], 3.0, delta=1e-6)
            self.assertAlmostEqual(figures["load_reg_high_mv_per_ma"], 1.0, delta=1e-6)
            # low: zero load 1 mV/V, full load 2 mV/V; high: zero 2 mV/V, full -1 mV/V
            self.assertAlmostEqual(figures["line_reg_low_zero_mv_per_v"], 1.0, delta=1e-6)
            self.assertAlmostEqual(figures["line_reg_low_full_mv_per_v"], 2.0, delta=1e-6)
            self.assertAlmostEqual(figures["line_reg_low_mv_per_v"], 2.0, delta=1e-6)
            self.assertAlmostEqual(figures["line_reg_high_zero_mv_per_v"], 2.0, delta=1e-6)
            self.assertAlmostEqual(figures["line_reg_high_full_mv_per_v"], -1.0, delta=1e-6)
            self.assertAlmostEqual(figures["line_reg_high_mv_per_v"], 2.0, delta=1e-6)

    def test_regulation_worst_line_keeps_its_sign(self):
        rows = list(self.REGULATION)
        rows[11] = (3.3, 1, 3.298, 3e-3, -0.0059, 1e-4)
        write(self.folder, "regulation.txt", rows)
        code, figures = self.run_bench("regulation")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["line_reg_high_mv_per_v"], -3.0, delta=1e-6)

    def test_regulation_bad_input_fails(self):
        cases = {
            "off regulation": self.REGULATION[:3] + [(2.0, 0, 2.0, 50e-6, 1.1990, 4e-3)] + self.REGULATION[4:],
            "a case missing": self.REGULATION[1:],
            "no zero load": [(0, 0, 3.0, 1e-6, 1.2010, 1e-4)] + self.REGULATION[1:],
            "garbled": self.REGULATION[:5] + [(3.3, 0, 3.3, "x", 1.2016, 1e-4)] + self.REGULATION[6:],
            "short row": self.REGULATION[:5] + [(3.3, 0, 3.3, 50e-6, 1.2016)] + self.REGULATION[6:],
        }
        for label, rows in cases.items():
            write(self.folder, "regulation.txt", rows)
            self.assertEqual(self.run_bench("regulation")[0], 1, label)


if __name__ == "__main__":
    unittest.main()
