#!/usr/bin/env python3
"""Real-number model of gyrail against the extracted regulator, at one corner.

Run by signoff as a command bench (SIGNOFF_* set, works in $SIGNOFF_DIR). It
simulates the blocks alone, derives the model's parameters, runs the model in
Icarus and the high-range step on the transistors, and prints `name = number`.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
BLOCKS = ("fvf", "sink", "gdrv", "gdrv_low", "vbc", "pass", "ea")
VCORE_HELD = 1.2
VAMP_HELD = 0.45
F_HELD = 0.35
# VBC's diodes and current sources in the high range, in bias units (gyrail_bias)
VBC_UNITS_HIGH = 4
I2_AC = 6e-6


class ModelError(Exception):
    pass


# reading ngspice output

def read_table(path, columns):
    """Rows of a wrdata file (single scale) as a float array of `columns` columns."""
    return np.array(measure.read_columns(path, columns))


def read_complex(path, count):
    """The first row of an AC wrdata file as `count` complex values after the frequency."""
    rows = []
    for number, words in measure.text_rows(path):
        if len(words) != 1 + 2 * count:
            raise ModelError(f"{path}:{number}: {len(words)} columns, expected {1 + 2 * count}")
        rows.append([float(word) for word in words])
    if not rows:
        raise ModelError(f"{path}: empty")
    row = rows[0]
    return row[0], [complex(row[1 + 2 * k], row[2 + 2 * k]) for k in range(count)]


def read_echoes(path):
    """`name = number` lines of a log."""
    values = {}
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return values


def wiring_caps(path):
    """Routing capacitance on each net of the analog top, in F."""
    caps = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 5 and words[3] == "cparasitic" and words[4].startswith("c="):
                caps[words[1]] = spice_number(words[4][2:])
    return caps


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", text)
    if not match:
        raise ModelError(f"not a SPICE number: {text}")
    suffix = match.group(2).lower()
    if suffix and suffix not in scale:
        suffix = suffix[:3] if suffix.startswith("meg") else suffix[0]
        if suffix not in scale:
            raise ModelError(f"not a SPICE number: {text}")
    return float(match.group(1)) * (scale[suffix] if suffix else 1.0)


# fits and small-signal algebra

def ekv_current(v, i_s, vt, nut):
    x = (np.asarray(v, dtype=float) - vt) / (2 * nut)
    return i_s * np.logaddexp(0.0, x) ** 2


def fit_ekv(v, i, low, high):
    """EKV (is, vt, nut) through the points with low <= i <= high, least squares in log(i)."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    keep = (i >= low) & (i <= high)
    if keep.sum() < 8:
        raise ModelError(f"only {int(keep.sum())} points between {low:g} and {high:g} A to fit")
    v, log_i = v[keep], np.log(i[keep])

    def search(vts, nuts):
        vt_grid, nut_grid = np.meshgrid(vts, nuts, indexing="ij")
        x = (v[None, None, :] - vt_grid[..., None]) / (2 * nut_grid[..., None])
        shape = 2 * np.log(np.logaddexp(0.0, x))
        log_is = np.mean(log_i - shape, axis=2)
        error = np.mean((log_i - shape - log_is[..., None]) ** 2, axis=2)
        k = np.unravel_index(np.argmin(error), error.shape)
        return vt_grid[k], nut_grid[k], math.exp(log_is[k]), math.sqrt(error[k])

    vt, nut, i_s, rms = search(np.linspace(v.min() - 0.5, v.max(), 151), np.linspace(0.015, 0.15, 136))
    for span in (0.02, 0.004):
        vt, nut, i_s, rms = search(np.linspace(vt - span, vt + span, 41),
                                   np.linspace(max(nut - span / 4, 0.005), nut + span / 4, 41))
    if rms > 0.15:
        raise ModelError(f"EKV fit misses by {100 * rms:.0f}% rms between {low:g} and {high:g} A")
    return i_s, vt, nut


def line(x, y, low, high):
    """Least-squares gain and offset of y over low <= x <= high."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    keep = (x >= low) & (x <= high)
    if keep.sum() < 3:
        raise ModelError(f"fewer than three points between {low:g} and {high:g}")
    gain, offset = np.polyfit(x[keep], y[keep], 1)
    return float(gain), float(offset)


def slope(x, y, low, high):
    """Least-squares slope of y over low <= x <= high."""
    return line(x, y, low, high)[0]


def onset(x, y, low, high):
    """x at which the least-squares line of y - y[0] over low <= x <= high reaches zero."""
    gain, offset = line(x, np.asarray(y, dtype=float) - float(y[0]), low, high)
    if gain <= 0:
        raise ModelError(f"no rise between {low:g} and {high:g}")
    return -offset / gain


def crossing(x, y, level=0.0):
    """First x where y crosses `level`, linearly interpolated."""
    for k in range(len(x) - 1):
        a, b = y[k] - level, y[k + 1] - level
        if a == 0:
            return float(x[k])
        if a * b < 0:
            return float(x[k] + (x[k + 1] - x[k]) * a / (a - b))
    raise ModelError("no crossing")


def interpolate(x, y, at):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if not x[0] <= at <= x[-1]:
        raise ModelError(f"{at:g} is outside {x[0]:g} to {x[-1]:g}")
    return float(np.interp(at, x, y))


def driver_pole(gain, gain_dc, y_d, y_d_dc, omega):
    """Time constant of NI's pole, from the driver's transfer with D's own pole divided out.

    The current into D reaches the driver as gm(MPI) v(D), so H/H0 times Y_D/Y_D(0)
    leaves 1/(1 + jw tau) of the nodes after D.
    """
    rest = (gain / gain_dc) * (y_d / y_d_dc)
    tau = (1 / rest - 1).imag / omega
    if tau <= 0:
        raise ModelError(f"no pole after D: {tau:g} s")
    return tau


def capacitance(admittance, omega):
    value = admittance.imag / omega
    if value <= 0:
        raise ModelError(f"admittance {admittance} is not capacitive")
    return value


def high_pass(response, omega):
    """(k, tau) of k jw tau / (1 + jw tau) through one complex point."""
    if response == 0:
        raise ModelError("no response to fit a high-pass to")
    inverse = 1 / response
    if inverse.real <= 0 or inverse.imag >= 0:
        raise ModelError(f"{response} is no first-order high-pass")
    return 1 / inverse.real, -inverse.real / (omega * inverse.imag)


def series_rc(g_mid, g_high, omega_mid, omega_high):
    """(R, C) of a series RC from the conductance it adds at two frequencies.

    A series RC adds x^2 / (1 + x^2) / R with x = w R C, so the ratio of the two
    conductances gives x at the lower frequency.
    """
    if g_mid <= 0 or g_high <= 0 or omega_high <= omega_mid:
        raise ModelError(f"no series RC in conductances {g_mid:g} and {g_high:g} S")
    ratio = g_mid / g_high
    scale = (omega_high / omega_mid) ** 2
    if not 1 / scale < ratio < 1:
        raise ModelError(f"conductance ratio {ratio:g} fits no series RC")
    x_mid = math.sqrt((scale * ratio - 1) / (scale * (1 - ratio)))
    x_high = x_mid * omega_high / omega_mid
    resistance = x_high ** 2 / (1 + x_high ** 2) / g_high
    return resistance, x_mid / (omega_mid * resistance)


def agreement_pct(model, transistors):
    """|model - transistors| / transistors, in percent."""
    if transistors <= 0:
        raise ModelError(f"transistor figure {transistors} is not positive")
    return 100.0 * abs(model - transistors) / transistors


def headroom_vdsat(ratio, vsd_low, vsd_fit, lam):
    """vdsat of tanh(vsd/vdsat)(1 + lam (vsd - vsd_fit)) from I(vsd_low)/I(vsd_fit)."""
    target = ratio / (1 + lam * (vsd_low - vsd_fit))
    if not 0 < target < 1:
        raise ModelError(f"pass current ratio {ratio:g} at {vsd_low} V gives no saturation voltage")
    return vsd_low / math.atanh(target)


# runs

def run(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"{' '.join(command)} failed with {result.returncode}; see {log}")


def check_log(log):
    with open(log) as handle:
        text = handle.read()
    for bad in ("Error", "error:", "Simulation interrupted", "Timestep too small", "no such vector",
                "no simulations run"):
        if bad in text:
            raise ModelError(f"{log}: {bad}")


def expand(path):
    """A deck's text with its project includes inlined, the analog top and harness included."""
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\.include\s+(\S+)", line.strip(), re.I)
            if match and not os.path.isabs(match.group(1)):
                lines.append(expand(os.path.join(ROOT, match.group(1))))
            else:
                lines.append(line.rstrip("\n"))
    return "\n".join(lines)


def write_deck(folder, name, body, header, netlist):
    title, rest = body.split("\n", 1)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{rest}\n")
    return path


def start_ngspice(folder, deck):
    log = deck[:-3] + ".log"
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                               stdout=handle, stderr=subprocess.STDOUT)
    return process, handle, log


def finish_ngspice(started):
    process, handle, log = started
    code = process.wait()
    handle.close()
    if code != 0:
        raise ModelError(f"ngspice failed with {code}; see {log}")
    check_log(log)
    return log


# parameters from the block runs

def derive(folder, vdd, ibias):
    p = {}
    out = lambda name: os.path.join(folder, name)
    wires = wiring_caps(os.path.join(ROOT, "cells", "gyrail.spice"))

    # FVF sense device per range
    for rng in ("low", "high"):
        data = read_table(out(f"fvf_{rng}.dat"), 3)
        vsg = VCORE_HELD - data[:, 0]
        i1 = -data[:, 1]
        top = 3e-6 if rng == "low" else 40e-6
        p[f"IS1_{rng.upper()}"], p[f"VT1_{rng.upper()}"], p[f"NUT1_{rng.upper()}"] = fit_ekv(vsg, i1, 1e-9, top)
        if rng == "low":
            ratio = data[:, 2] / data[:, 1]
            p["MSINK_RATIO"] = interpolate(i1, ratio, 0.8e-6)

    # fold cascode and F
    data = read_table(out("fold.dat"), 2)
    p["IS2"], p["VT2"], p["NUT2"] = fit_ekv(data[:, 0] - F_HELD, -data[:, 1], 1e-9, 40e-6)
    freq, (y_fvf,) = read_complex(out("fold_ac.dat"), 1)
    _, (y_sink,) = read_complex(out("sink_ac.dat"), 1)
    omega = 2 * math.pi * freq
    p["C_F"] = capacitance(-y_fvf, omega) + capacitance(-y_sink, omega) + wires.get("F", 0.0)

    # sink
    sink = read_echoes(out("sink.log"))
    for key in ("if_low_total", "if_high", "if_low_unit"):
        if key not in sink:
            raise ModelError(f"sink.log has no {key}")
    p["IF_LOW"] = -sink["if_low_unit"]
    p["IF_HIGH"] = -sink["if_high"]
    p["BLEED"] = -sink["if_low_total"] + sink["if_low_unit"]

    # driver gains
    high = read_table(out("drive_high.dat"), 3)
    low = read_table(out("drive_low.dat"), 3)
    hand = read_table(out("drive_handover.dat"), 2)
    p["GAIN_L_HIGH"] = slope(high[:, 0], high[:, 1], 2e-6, 10e-6)
    p["GAIN_S_LOW"] = slope(low[:, 0], low[:, 1], 0.5e-6, 1.5e-6)
    # the current out of D at which the small driver's line starts in the low
    # range: the bleeds into D and out of NI less the plate hold's bias
    p["BLEED_D_LOW"] = onset(low[:, 0], low[:, 1], 0.5e-6, 1.5e-6)
    p["GAIN_S_HIGH"] = slope(hand[:, 0], hand[:, 1], 1e-6, 3e-6)

    # mirror diode MPI
    p["BLEED_HIGH_D"], (p["ISD"], p["VTD"], p["NUTD"]) = mirror_diode(read_echoes(out("gdrv.log")),
                                                                     vdd - high[:, 2], high[:, 0])

    # D, NI and CC
    _, (v_d0, h0, _) = read_complex(out("drive_ac_low.dat"), 3)
    freq, (v_d, h, _) = read_complex(out("drive_ac.dat"), 3)
    omega = 2 * math.pi * freq
    y_d = -1 / v_d
    p["C_D"] = capacitance(y_d, omega) + wires.get("D", 0.0)
    # CC and its series path to F (switch and rhigh): 1/i = R + 1/(j w CC)
    freq, (i_cc,) = read_complex(out("cc_ac.dat"), 1)
    z_cc = 1 / i_cc
    p["CC"] = 1 / (2 * math.pi * freq * abs(z_cc.imag))
    p["R_CC"] = abs(z_cc.real)
    freq, (v_d, h, _) = read_complex(out("drive_ac_high.dat"), 3)
    p["TAU_NI"] = driver_pole(h, h0, -1 / v_d, -1 / v_d0, 2 * math.pi * freq)
    p["I_NI_FIT"] = I2_AC

    p.update(fold_loads(folder, (-1 / v_d0).real, ibias))

    # pass segments, their gate loads and capacitances
    large = read_table(out("pass_large.dat"), 2)
    small = read_table(out("pass_small.dat"), 2)
    i_large = large[:, 1] - large[0, 1]
    i_small = small[:, 1] - small[0, 1]
    p["ISP_L"], p["VTP_L"], p["NUTP_L"] = fit_ekv(large[:, 0], i_large, 1e-6, 6e-3)
    p["ISP_S"], p["VTP_S"], p["NUTP_S"] = fit_ekv(small[:, 0], i_small, 10e-9, 200e-6)
    for seg, data, load_name, full in (("L", large, "load_large.dat", 1.5e-3), ("S", small, "load_small.dat", 25e-6)):
        load = read_table(out(load_name), 2)
        rg = -1 / slope(load[:, 0], load[:, 1], 0.05, 0.3)
        diode = -load[:, 1] - load[:, 0] / rg
        i_seg = data[:, 1] - data[0, 1]
        vsg_full = crossing(data[:, 0], i_seg, full)
        p[f"RG_{seg}"] = rg
        p[f"N_{seg}"] = full / interpolate(load[:, 0], diode, vsg_full)
    freq, (y_gl, y_gs, y_cl) = read_complex(out("pass_ac.dat"), 3)
    _, (y_dl,) = read_complex(out("gate_ac_large.dat"), 1)
    _, (y_ds,) = read_complex(out("gate_ac_small.dat"), 1)
    omega = 2 * math.pi * freq
    p["CG_L"] = capacitance(-y_gl, omega) + capacitance(-y_dl, omega) + wires.get("PG_L", 0.0)
    p["CG_S"] = capacitance(-y_gs, omega) + capacitance(-y_ds, omega) + wires.get("PG_S", 0.0)
    p["C_OUT"] = capacitance(-y_cl, omega)

    # pass drop
    drop = read_table(out("pass_drop.dat"), 2)
    vsd = vdd - drop[:, 0]
    i_drop = drop[:, 1]
    p["PASS_VSD_FIT"] = vdd - VCORE_HELD
    at_fit = interpolate(vsd, i_drop, p["PASS_VSD_FIT"])
    p["PASS_LAMBDA"] = slope(vsd, i_drop, p["PASS_VSD_FIT"] - 0.1, p["PASS_VSD_FIT"] + 0.1) / at_fit
    p["PASS_VDSAT"] = headroom_vdsat(interpolate(vsd, i_drop, 0.2) / at_fit, 0.2, p["PASS_VSD_FIT"],
                                     p["PASS_LAMBDA"])

    # divider
    passes = read_echoes(out("pass.log"))
    p["DIV_RATIO"] = passes["div_vfb"] / VCORE_HELD
    p["R_DIV"] = VCORE_HELD / abs(passes["div_current"])

    # error amplifier
    for rng in ("low", "high"):
        data = read_table(out(f"ea_{rng}.dat"), 2)
        vfb, i_out = data[:, 0], data[:, 1]
        balance = crossing(vfb, i_out)
        p[f"GM_EA_{rng.upper()}"] = -slope(vfb, i_out, balance - 2e-3, balance + 2e-3)
        p[f"ISRC_EA_{rng.upper()}"] = float(i_out.max())
        p[f"ISNK_EA_{rng.upper()}"] = float(-i_out.min())
    freq, (y_low, y_high) = read_complex(out("ea_ac.dat"), 2)
    p["ROUT_EA_LOW"] = 1 / (-y_low).real
    p["ROUT_EA_HIGH"] = 1 / (-y_high).real
    p["C_VAMP"] = capacitance(-y_low, 2 * math.pi * freq) + wires.get("VAMP", 0.0)
    p["VAMP_FIT"] = VAMP_HELD

    # no-load operating point of MCG1 in the low range, for the model's start
    data = read_table(out("fvf_low.dat"), 3)
    p["VSG1_OP"] = interpolate(-data[:, 1], VCORE_HELD - data[:, 0], 0.8 * p["IF_LOW"])
    p["IBIAS_FIT"] = ibias

    for key, value in p.items():
        if not math.isfinite(value):
            raise ModelError(f"{key} is {value}")
    for key in ("ROUT_EA_LOW", "ROUT_EA_HIGH", "RG_L", "RG_S", "N_L", "N_S", "GAIN_L_HIGH", "GAIN_S_LOW",
                "GAIN_S_HIGH", "GM_EA_LOW", "GM_EA_HIGH", "ISRC_EA_LOW", "ISNK_EA_LOW", "C_D", "CC", "R_CC",
                "R_LR", "C_LR", "TAU_BC", "BLEED_D_LOW"):
        if p[key] <= 0:
            raise ModelError(f"{key} = {p[key]:g} is not positive")
    return p


def mirror_diode(drive, vsg, i_out):
    """The high-range bleed into D and MPI's EKV fit from the current out of D.

    drive holds the gate driver deck's echoes, where bleed_high_d is the current
    that the gate driver itself puts into D with MPI off; MPI carries the current
    drawn out of D less that.
    """
    if "bleed_high_d" not in drive:
        raise ModelError("gdrv.log has no bleed_high_d")
    bleed = drive["bleed_high_d"]
    if not 0 <= bleed < 5e-6:
        raise ModelError(f"the high-range bleed into D is {bleed:g} A")
    return bleed, fit_ekv(vsg, np.asarray(i_out, dtype=float) - bleed, 50e-9, 20e-6)


def fold_loads(folder, g_d_low, ibias=1e-7, pulled=2e-9):
    """D's RC load to VIN, VBC's sag with F and D and with PG_L, and MCG2's slope factor.

    g_d_low is D's conductance at 1 kHz, where the RC load carries nothing, and
    ibias the bias unit, of which VBC's diodes carry VBC_UNITS_HIGH in the high range.
    """
    p = {}
    out = lambda name: os.path.join(folder, name)
    freq_mid, (v_d_mid, _, _) = read_complex(out("drive_ac_mid.dat"), 3)
    freq_high, (v_d_high, _, _) = read_complex(out("drive_ac.dat"), 3)
    p["R_LR"], p["C_LR"] = series_rc((-1 / v_d_mid).real - g_d_low, (-1 / v_d_high).real - g_d_low,
                                     2 * math.pi * freq_mid, 2 * math.pi * freq_high)
    freq, (v_bc,) = read_complex(out("vbc_ac.dat"), 1)
    p["K_BC"], p["TAU_BC"] = high_pass(v_bc, 2 * math.pi * freq)
    # the source's AC moves PG_L down
    freq, (v_bc_pg,) = read_complex(out("vbc_pg_ac.dat"), 1)
    p["K_PG"], _ = high_pass(-v_bc_pg, 2 * math.pi * freq)
    # VBC's diodes carry the bias unit, and their slope sets how far VBC can
    # sag before they let go of it
    held = read_echoes(out("vbc.log"))
    for key in ("held_vbc", "pulled_vbc"):
        if key not in held:
            raise ModelError(f"vbc.log has no {key}")
    drop = held["held_vbc"] - held["pulled_vbc"]
    if drop <= 0:
        raise ModelError(f"VBC rose by {-drop:g} V as current was drawn from it")
    # in the high range, where this is measured, VBC's diodes carry four units
    p["V_BC"] = VBC_UNITS_HIGH * ibias * drop / pulled
    _, (v_follow,) = read_complex(out("follower_ac.dat"), 1)
    if v_follow.real <= 0:
        raise ModelError(f"MCG2's follower gain {v_follow} is not positive")
    p["N_FOLD"] = 1 / v_follow.real
    if not 0 < p["K_BC"] + p["K_PG"] < 1 or not 1 < p["N_FOLD"] < 2:
        raise ModelError(f"K_BC {p['K_BC']:g}, K_PG {p['K_PG']:g} or N_FOLD {p['N_FOLD']:g} out of range")
    return p


def write_params(path, params, first_line):
    with open(path, "w") as handle:
        handle.write(f"// {first_line}\n")
        for key in sorted(params):
            handle.write(f"parameter real {key} = {params[key]:.6e};\n")


# the model in Icarus

def compile_model(folder, params_folder=None):
    vvp = os.path.join(folder, "gyrail_model.vvp")
    run(["iverilog", "-g2012", "-Wall", "-I", params_folder or folder, "-I", os.path.join(ROOT, "model"),
         "-s", "gyrail_model_tb", "-o", vvp,
         os.path.join(ROOT, "rtl", "gyrail_seq.sv"), os.path.join(ROOT, "model", "gyrail_model.sv"),
         os.path.join(DECKS, "gyrail_model_tb.sv")], os.path.join(folder, "iverilog.log"), folder)
    with open(os.path.join(folder, "iverilog.log")) as handle:
        warnings = [line for line in handle if "warning" in line.lower()]
    if warnings:
        raise ModelError("iverilog warned: " + warnings[0].strip())
    return vvp


def run_model(folder, vvp, case, vdd, start, extra=()):
    wave = os.path.join(folder, f"model_{case}.dat")
    log = os.path.join(folder, f"model_{case}.log")
    run(["vvp", "-n", vvp, f"+case={case}", f"+vdd={vdd}", f"+wave={wave}", f"+from={start}"] + list(extra),
        log, folder)
    values = read_echoes(log)
    with open(log) as handle:
        events = [line.split()[1:] for line in handle if line.startswith("event ")]
    times, vcore = measure.read_wave(wave)
    return times, vcore, values, events


def sequencer_order(events):
    """1 if the outputs stepped through 000, 100, 110, 111 and back, one step at a time."""
    allowed = ["000", "100", "110", "111"]
    states = [state for _, state, _ in events]
    for before, after in zip(states, states[1:]):
        if before not in allowed or after not in allowed:
            return 0
        if abs(allowed.index(after) - allowed.index(before)) > 1:
            return 0
    return 1


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    ibias = float(os.environ.get("SIGNOFF_IBIAS", "1e-7"))

    # the extracted regulator's step runs while the blocks are simulated
    step_deck = write_deck(folder, "undershoot_high", expand(os.path.join(ROOT, "benches", "undershoot_high.sp")),
                           header, netlist)
    transistor = start_ngspice(folder, step_deck)

    # the block decks are independent: they run side by side, a thread each
    started = []
    try:
        for block in BLOCKS:
            with open(os.path.join(DECKS, block + ".sp")) as handle:
                deck = write_deck(folder, block, handle.read(), header, netlist)
            started.append(start_ngspice(folder, deck))
        for run in started:
            finish_ngspice(run)
        params = derive(folder, vdd, ibias)
    except Exception:
        for process, _, _ in [transistor] + started:
            process.kill()
        raise

    write_params(os.path.join(folder, "gyrail_model_params.svh"), params,
                 f"Generated by benches/model.py from the block runs of `signoff sim signoff/gyrail.toml model "
                 f"--corner {corner}`; do not edit.")
    for key in sorted(params):
        print(f"param_{key.lower()} = {params[key]:.6g}")

    vvp = compile_model(folder)
    times, vcore, values, _ = run_model(folder, vvp, "step_high", vdd, 290e-6)
    model_high = 1e3 * measure.undershoot(times, vcore, values["t_step"], after=40e-6)
    times, vcore, values, _ = run_model(folder, vvp, "step_low", vdd, 290e-6)
    model_low = 1e3 * measure.undershoot(times, vcore, values["t_step"], after=180e-6)
    times, vcore, values, events = run_model(folder, vvp, "range", vdd, 290e-6)
    level = measure.settled_level(times, vcore, values["t_up"] - 5e-6, values["t_up"])
    climb = measure.deviation(times, vcore, values["t_up"], values["t_down"], level)
    descent = measure.deviation(times, vcore, values["t_down"], values["t_end"], level)
    order = sequencer_order(events)

    log = finish_ngspice(transistor)
    times, vcore = measure.read_wave(os.path.join(folder, "vcore.dat"))
    transistors = 1e3 * measure.undershoot(times, vcore, 20e-6, after=40e-6)

    print(f"undershoot_model_mv = {model_high:.4g}")
    print(f"undershoot_transistors_mv = {transistors:.4g}")
    print(f"agreement_pct = {agreement_pct(model_high, transistors):.4g}")
    print(f"undershoot_low_model_mv = {model_low:.4g}")
    print(f"range_change_model_mv = {1e3 * max(climb, descent):.4g}")
    print(f"range_change_up_model_mv = {1e3 * climb:.4g}")
    print(f"range_change_down_model_mv = {1e3 * descent:.4g}")
    print(f"sequencer_order_ok = {order}")
    if not order:
        raise ModelError("the sequencer's outputs left the safe order in the model's range change")
    return 0


# records on the model alone, too long for CI

RECORD_DOC = os.path.join(ROOT, "doc", "model_records.rst")
PSRR_FREQS = (100.0, 1e3, 1e4, 1e5, 1e6)


def ripple_gain_db(times, values, freq, start, stop, amplitude=10e-3):
    """Rejection of a VIN ripple of `amplitude` at `freq`, from one lock-in over [start, stop]."""
    t = np.asarray(times, dtype=float)
    v = np.asarray(values, dtype=float)
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 20:
        raise ModelError(f"fewer than 20 samples between {start} and {stop} s")
    t, v = t[keep], v[keep] - v[keep].mean()
    weight = np.gradient(t)
    span = weight.sum()
    in_phase = 2 * np.sum(v * np.sin(2 * math.pi * freq * t) * weight) / span
    quadrature = 2 * np.sum(v * np.cos(2 * math.pi * freq * t) * weight) / span
    response = math.hypot(in_phase, quadrature)
    if response <= 0:
        raise ModelError("no ripple on VCORE")
    return 20 * math.log10(amplitude / response)


def replace_section(path, name, text):
    begin, end = f".. record {name} begins", f".. record {name} ends"
    with open(path) as handle:
        doc = handle.read()
    if begin not in doc or end not in doc:
        raise ModelError(f"{path} has no section markers for {name}")
    head, rest = doc.split(begin, 1)
    _, tail = rest.split(end, 1)
    with open(path, "w") as handle:
        handle.write(f"{head}{begin}\n\n{text.strip()}\n\n{end}{tail}")


def record(name):
    folder = os.path.join(ROOT, "build", "model_records")
    os.makedirs(folder, exist_ok=True)
    command = f"python3 benches/model.py --record {name}"
    view = "the real-number model (model/gyrail_model.sv with the typical parameters it commits)"
    vvp = compile_model(folder, os.path.join(ROOT, "model"))
    try:
        if name == "trace":
            times, vcore, values, events = run_model(folder, vvp, "trace", 3.0, 100e-6, ("+every=20e-9",))
            order = sequencer_order(events)
            low, high = min(vcore), max(vcore)
            ok = order == 1 and low >= 1.05 and high <= 1.26 and events and events[-1][1] == "000"
            rows = [("VCORE lowest", f"{low:.4f} V"), ("VCORE highest", f"{high:.4f} V"),
                    ("sequencer states in order", "yes" if order else "no"),
                    ("range changes", str(sum(1 for _, state, _ in events if state == "111")))]
            text = (f"Run of ``{command}`` (typical corner, VIN 3.0 V), view: {view}. "
                    f"Result: {'pass' if ok else 'FAIL'}. VCORE must stay within 1.05 V (1.2 V less the "
                    f"150 mV of undershoot_high) and 1.26 V, and the sequencer must step through "
                    f"000, 100, 110 and 111 one state at a time and end in 000.\n\n"
                    + table(("figure", "value"), rows))
        elif name == "psrr":
            rows = []
            ok = True
            for freq in PSRR_FREQS:
                times, vcore, values, _ = run_model(folder, vvp, "psrr", 3.0, 290e-6,
                                                    (f"+freq={freq}", f"+every={min(1 / freq / 200, 20e-9)}"))
                start = values["t_ripple"]
                periods = max(1, math.floor((values["t_end_run"] - start) * freq + 1e-9))
                rows.append((f"{freq:g}", f"{ripple_gain_db(times, vcore, freq, start, start + periods / freq):.1f}"))
            text = (f"Run of ``{command}`` (typical corner, VIN 3.0 V with 10 mV of ripple, high range at "
                    f"3 mA), view: {view}. Rejection is the ripple on VIN over the ripple on VCORE, from a "
                    f"lock-in over whole periods.\n\n" + table(("frequency, Hz", "rejection, dB"), rows))
        else:
            raise ModelError(f"unknown record {name}; one of trace, psrr")
    except (ModelError, measure.MeasureError, KeyError, OSError) as error:
        replace_section(RECORD_DOC, name, f"Run of ``{command}``, view: {view}. Result: FAIL ({error}).")
        raise
    replace_section(RECORD_DOC, name, text)
    print(text)
    return 0 if ok else 1


def table(header, rows):
    widths = [max(len(str(row[k])) for row in [header] + list(rows)) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--record":
            sys.exit(record(sys.argv[2]))
        sys.exit(main())
    except (ModelError, measure.MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
