"""Known answers for the model bench's fits and figures (benches/model.py)."""
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


class EkvFit(unittest.TestCase):
    def test_recovers_a_known_device(self):
        v = np.linspace(0.0, 1.5, 301)
        i = model.ekv_current(v, 2e-6, 0.55, 0.04)
        i_s, vt, nut = model.fit_ekv(v, i, 1e-9, 50e-6)
        self.assertAlmostEqual(i_s / 2e-6, 1.0, delta=0.05)
        self.assertAlmostEqual(vt, 0.55, delta=0.005)
        self.assertAlmostEqual(nut, 0.04, delta=0.002)

    def test_twice_the_current_gives_twice_is(self):
        v = np.linspace(0.0, 1.5, 301)
        single = model.fit_ekv(v, model.ekv_current(v, 2e-6, 0.55, 0.04), 1e-9, 50e-6)[0]
        double = model.fit_ekv(v, 2 * model.ekv_current(v, 2e-6, 0.55, 0.04), 1e-9, 50e-6)[0]
        self.assertAlmostEqual(double / single, 2.0, delta=0.05)

    def test_too_few_points_fail(self):
        v = np.linspace(0.0, 0.1, 5)
        with self.assertRaises(model.ModelError):
            model.fit_ekv(v, model.ekv_current(v, 2e-6, 0.55, 0.04), 1e-12, 1.0)

    def test_a_curve_that_is_no_mos_fails(self):
        v = np.linspace(0.0, 1.5, 301)
        i = 1e-6 * (1.0 + 0.9 * np.sin(20 * v))
        with self.assertRaises(model.ModelError):
            model.fit_ekv(v, i, 1e-9, 1e-3)


class SmallSignal(unittest.TestCase):
    def test_driver_pole_of_a_known_transfer(self):
        omega = 2 * math.pi * 20e6
        tau_ni, gm, c = 2e-9, 50e-6, 5e-12
        y_d0 = complex(gm, 0)
        y_d = complex(gm, omega * c)
        h0 = 13.0
        h = h0 * (y_d0 / y_d) / (1 + 1j * omega * tau_ni)
        self.assertAlmostEqual(model.driver_pole(h, h0, y_d, y_d0, omega) / tau_ni, 1.0, places=6)

    def test_a_transfer_with_no_later_pole_fails(self):
        omega = 2 * math.pi * 20e6
        h0 = 13.0
        h = h0 * (1 + 1j * omega * 2e-9)
        with self.assertRaises(model.ModelError):
            model.driver_pole(h, h0, 1 + 0j, 1 + 0j, omega)

    def test_capacitance_and_its_sign(self):
        omega = 2 * math.pi * 1e6
        self.assertAlmostEqual(model.capacitance(complex(1e-5, omega * 3e-13), omega), 3e-13)
        with self.assertRaises(model.ModelError):
            model.capacitance(complex(1e-5, -omega * 3e-13), omega)

    def test_headroom_vdsat(self):
        # the model takes tanh at the fit point as 1
        self.assertAlmostEqual(model.headroom_vdsat(math.tanh(0.2 / 0.25), 0.2, 1.8, 0.0), 0.25, places=9)
        with_lambda = math.tanh(0.2 / 0.25) * (1 + 0.03 * (0.2 - 1.8))
        self.assertAlmostEqual(model.headroom_vdsat(with_lambda, 0.2, 1.8, 0.03), 0.25, places=9)
        with self.assertRaises(model.ModelError):
            model.headroom_vdsat(1.2, 0.2, 1.8, 0.0)


class MirrorDiode(unittest.TestCase):
    V = np.linspace(0.3, 1.2, 181)

    def test_the_bleed_comes_off_before_the_fit(self):
        out = model.ekv_current(self.V, 4.5e-7, 0.6, 0.027) + 1e-6
        bleed, (i_s, vt, nut) = model.mirror_diode({"bleed_high_d": 1e-6}, self.V, out)
        self.assertEqual(bleed, 1e-6)
        self.assertAlmostEqual(i_s / 4.5e-7, 1.0, places=2)
        self.assertAlmostEqual(vt, 0.6, places=2)

    def test_a_bleed_left_in_fails_the_fit(self):
        out = model.ekv_current(self.V, 4.5e-7, 0.6, 0.027) + 1e-6
        with self.assertRaises(model.ModelError):
            model.mirror_diode({"bleed_high_d": 0.0}, self.V, out)

    def test_missing_or_negative_bleed_fails(self):
        out = model.ekv_current(self.V, 4.5e-7, 0.6, 0.027)
        with self.assertRaises(model.ModelError):
            model.mirror_diode({}, self.V, out)
        with self.assertRaises(model.ModelError):
            model.mirror_diode({"bleed_high_d": -1e-7}, self.V, out)


class FoldLoads(unittest.TestCase):
    OMEGA = 2 * math.pi * 1e6

    def rc_conductance(self, resistance, capacitance, omega):
        return (1 / complex(resistance, -1 / (omega * capacitance))).real

    def test_high_pass_of_a_known_sag(self):
        k, tau = 0.47, 130e-9
        x = 1j * self.OMEGA * tau
        fit_k, fit_tau = model.high_pass(k * x / (1 + x), self.OMEGA)
        self.assertAlmostEqual(fit_k / k, 1.0, places=9)
        self.assertAlmostEqual(fit_tau / tau, 1.0, places=9)

    def test_high_pass_of_the_wrong_sign_or_shape_fails(self):
        x = 1j * self.OMEGA * 130e-9
        with self.assertRaises(model.ModelError):
            model.high_pass(-0.47 * x / (1 + x), self.OMEGA)
        with self.assertRaises(model.ModelError):
            model.high_pass(0.47 / (1 + x), self.OMEGA)
        with self.assertRaises(model.ModelError):
            model.high_pass(0j, self.OMEGA)

    def test_series_rc_of_a_known_load(self):
        resistance, capacitance = 200e3, 6e-12
        low, high = 2 * math.pi * 1e5, 2 * math.pi * 2e6
        fit_r, fit_c = model.series_rc(self.rc_conductance(resistance, capacitance, low),
                                       self.rc_conductance(resistance, capacitance, high), low, high)
        self.assertAlmostEqual(fit_r / resistance, 1.0, places=6)
        self.assertAlmostEqual(fit_c / capacitance, 1.0, places=6)

    def test_series_rc_with_swapped_or_missing_conductance_fails(self):
        low, high = 2 * math.pi * 1e5, 2 * math.pi * 2e6
        g_low = self.rc_conductance(200e3, 6e-12, low)
        g_high = self.rc_conductance(200e3, 6e-12, high)
        with self.assertRaises(model.ModelError):
            model.series_rc(g_high, g_low, low, high)
        with self.assertRaises(model.ModelError):
            model.series_rc(0.0, g_high, low, high)

    def write_case(self, folder, follower=0.8, pulled_drop=1.7e-3):
        # D at 60 uS with a 200 kohm, 6 pF load; VBC sags by 0.47 with 130 ns
        g_d = 60e-6
        for name, freq in (("drive_ac_mid.dat", 1e5), ("drive_ac.dat", 2e6)):
            omega = 2 * math.pi * freq
            v_d = -1 / (g_d + 1 / complex(200e3, -1 / (omega * 6e-12)))
            with open(os.path.join(folder, name), "w") as handle:
                handle.write(f"{freq:e} {v_d.real:e} {v_d.imag:e} 1 0 0 0\n")
        x = 1j * self.OMEGA * 130e-9
        sag = 0.47 * x / (1 + x)
        with open(os.path.join(folder, "vbc_ac.dat"), "w") as handle:
            handle.write(f"1e6 {sag.real:.12e} {sag.imag:.12e}\n")
        # PG_L's source moves it down, so VBC answers with the opposite sign
        with open(os.path.join(folder, "vbc_pg_ac.dat"), "w") as handle:
            handle.write(f"1e6 {-0.15 * sag.real:.12e} {-0.15 * sag.imag:.12e}\n")
        with open(os.path.join(folder, "vbc.log"), "w") as handle:
            handle.write(f"held_vbc = 0.9960\npulled_vbc = {0.9960 - pulled_drop}\n")
        with open(os.path.join(folder, "follower_ac.dat"), "w") as handle:
            handle.write(f"1e3 {follower} 0\n")
        return g_d

    def test_fold_loads_from_the_block_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            g_d = self.write_case(folder)
            p = model.fold_loads(folder, g_d)
        self.assertAlmostEqual(p["R_LR"] / 200e3, 1.0, places=4)
        self.assertAlmostEqual(p["C_LR"] / 6e-12, 1.0, places=4)
        self.assertAlmostEqual(p["K_BC"], 0.47, places=6)
        self.assertAlmostEqual(p["TAU_BC"] / 130e-9, 1.0, places=6)
        self.assertAlmostEqual(p["N_FOLD"], 1.25, places=9)
        self.assertAlmostEqual(p["K_PG"], 0.15 * 0.47, places=6)
        # 2 nA more out of VBC drops it 1.7 mV; its diodes carry four 100 nA
        # units in the high range: 340 mV
        self.assertAlmostEqual(p["V_BC"], 0.34, places=6)

    def test_vbc_that_rises_when_pulled_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            g_d = self.write_case(folder, pulled_drop=-1.7e-3)
            with self.assertRaises(model.ModelError):
                model.fold_loads(folder, g_d)

    def test_fold_loads_without_a_run_or_with_gain_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            g_d = self.write_case(folder, follower=1.2)
            with self.assertRaises(model.ModelError):
                model.fold_loads(folder, g_d)
            os.remove(os.path.join(folder, "vbc_ac.dat"))
            with self.assertRaises((model.ModelError, measure.MeasureError)):
                model.fold_loads(folder, g_d)

    def test_fold_loads_without_the_pulled_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            g_d = self.write_case(folder)
            with open(os.path.join(folder, "vbc.log"), "w") as handle:
                handle.write("held_vbc = 0.9960\n")
            with self.assertRaises(model.ModelError):
                model.fold_loads(folder, g_d)


class Figures(unittest.TestCase):
    def test_agreement_in_both_orders(self):
        self.assertAlmostEqual(model.agreement_pct(94.0, 100.0), 6.0)
        self.assertAlmostEqual(model.agreement_pct(106.0, 100.0), 6.0)
        self.assertAlmostEqual(model.agreement_pct(100.0, 94.0), 100 * 6 / 94)
        self.assertAlmostEqual(model.agreement_pct(50.0, 100.0), 50.0)

    def test_agreement_without_a_transistor_figure_fails(self):
        with self.assertRaises(model.ModelError):
            model.agreement_pct(90.0, 0.0)
        with self.assertRaises(model.ModelError):
            model.agreement_pct(90.0, -5.0)

    def test_slope_and_crossing(self):
        x = np.linspace(0, 10e-6, 101)
        self.assertAlmostEqual(model.slope(x, 13 * x + 2e-6, 2e-6, 8e-6), 13.0, places=6)
        self.assertAlmostEqual(model.slope(x, -13 * x, 2e-6, 8e-6), -13.0, places=6)
        y = np.linspace(1, -1, 11)
        self.assertAlmostEqual(model.crossing(np.linspace(0, 1, 11), y), 0.5)
        with self.assertRaises(model.ModelError):
            model.crossing(np.linspace(0, 1, 11), np.ones(11))

    def test_onset_of_a_driver_line(self):
        # a driver that starts at 0.15 uA with a gain of 6, read through a held gate
        # that already sources 2.25 uA: the line starts at 0.15 uA, not where it crosses zero
        x = np.linspace(0, 2e-6, 201)
        y = 6 * np.clip(x - 0.15e-6, 0, None) - 2.25e-6
        self.assertAlmostEqual(model.onset(x, y, 0.5e-6, 1.5e-6) * 1e6, 0.15, places=4)
        self.assertAlmostEqual(model.onset(x, 6 * np.clip(x - 0.3e-6, 0, None), 0.5e-6, 1.5e-6) * 1e6,
                               0.3, places=4)
        with self.assertRaises(model.ModelError):
            model.onset(x, -y, 0.5e-6, 1.5e-6)
        with self.assertRaises(model.ModelError):
            model.onset(x[:40], y[:40], 0.5e-6, 1.5e-6)

    def test_undershoot_of_the_model_wave(self):
        times = [k * 1e-7 for k in range(400)]
        values = [1.2 if t < 20e-6 else 1.2 - (0.1 if t < 21e-6 else 0.03) for t in times]
        self.assertAlmostEqual(measure.undershoot(times, values, 20e-6, after=10e-6), 0.1, places=9)

    def test_sequencer_order(self):
        good = [("0", "000", "0"), ("1", "100", "0"), ("2", "110", "0"), ("3", "111", "1"),
                ("4", "110", "0"), ("5", "100", "0"), ("6", "000", "0")]
        self.assertEqual(model.sequencer_order(good), 1)
        skipped = [("0", "000", "0"), ("1", "110", "0")]
        self.assertEqual(model.sequencer_order(skipped), 0)
        backwards = [("0", "000", "0"), ("1", "010", "0")]
        self.assertEqual(model.sequencer_order(backwards), 0)
        unknown = [("0", "000", "0"), ("1", "x00", "0")]
        self.assertEqual(model.sequencer_order(unknown), 0)


class Reading(unittest.TestCase):
    def test_complex_row(self):
        freq, values = model.read_complex(os.path.join(CASES, "model_drive_ac.dat"), 3)
        self.assertEqual(freq, 2e6)
        self.assertEqual(values[0], complex(-1e3, 2e3))
        self.assertEqual(values[2], complex(-0.6, -0.4))

    def test_short_complex_row_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_complex(os.path.join(CASES, "model_drive_ac_short.dat"), 3)

    def test_missing_file_fails(self):
        with self.assertRaises((model.ModelError, measure.MeasureError)):
            model.read_complex(os.path.join(CASES, "no_such_file.dat"), 1)

    def test_echoes_skip_garbled_values(self):
        values = model.read_echoes(os.path.join(CASES, "model_sink.log"))
        self.assertAlmostEqual(values["if_high"], -1.64646e-05)
        self.assertNotIn("if_low_unit", values)

    def test_wiring_of_the_top(self):
        caps = model.wiring_caps(os.path.join(ROOT, "cells", "gyrail.spice"))
        self.assertAlmostEqual(caps["PG_L"], 40e-15)
        self.assertAlmostEqual(caps["F"], 20e-15)

    def test_spice_numbers(self):
        self.assertAlmostEqual(model.spice_number("40f"), 40e-15)
        self.assertAlmostEqual(model.spice_number("1.5meg"), 1.5e6)
        with self.assertRaises(model.ModelError):
            model.spice_number("4x0")


if __name__ == "__main__":
    unittest.main()
