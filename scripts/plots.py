#!/usr/bin/env python3
"""Draw the datasheet's curves from a finished signoff run into doc/plots/.

usage: scripts/plots.py [build/signoff/gyrail] [build/datasheet] [FIGURE,...]

FIGURE is one of startup, steps, scenario, line_transient, loop_gain,
range_change, model_step and noise; without the list, all of them.
"""
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

NOTE = "extracted core, typical corner"


def wave(folder, bench, run="typical", name="vcore.dat"):
    return measure.read_wave(os.path.join(folder, "spec", bench, run, name))


def save(figure, name):
    os.makedirs("doc/plots", exist_ok=True)
    figure.tight_layout()
    figure.savefig(os.path.join("doc/plots", name), dpi=90)
    plt.close(figure)


def startup(folder):
    times, vcore = wave(folder, "startup")
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot([t * 1e6 for t in times], vcore)
    axes.axhspan(1.14, 1.26, color="0.9")
    axes.set(xlabel="time (us), enable at 10 us", ylabel="VCORE (V)", title=f"Start-up from enable, low range ({NOTE})")
    save(figure, "startup.png")


def steps(folder):
    figure, (high, low) = plt.subplots(1, 2, figsize=(8, 3))
    for axes, bench, title, start, stop in ((high, "undershoot_high", "0.1 to 3 mA in 100 ns, high range", 18, 40),
                                            (low, "undershoot_low", "1 to 50 uA in 1 us, low range", 15, 120)):
        times, vcore = wave(folder, bench)
        picked = [(t * 1e6, v) for t, v in zip(times, vcore) if start <= t * 1e6 <= stop]
        axes.plot([p[0] for p in picked], [p[1] for p in picked])
        axes.set(xlabel="time (us), step at 20 us", ylabel="VCORE (V)", title=title)
    figure.suptitle(f"Load steps into 1 nF ({NOTE})", fontsize=10)
    save(figure, "load_steps.png")


def line_transient(folder):
    figure, axes = plt.subplots(figsize=(8, 3))
    for hirange, label in ((0, "low range"), (1, "high range")):
        times, vcore = wave(folder, "line_transient", f"typical_hirange_{hirange}")
        axes.plot([t * 1e6 for t in times], vcore, linewidth=0.8, label=label)
    axes.axhspan(1.14, 1.26, color="0.92")
    for at in (50, 250, 700, 900, 1350, 1550, 1750, 1950, 2150, 2350, 2550):
        axes.axvline(at, color="0.8", linewidth=0.6)
    axes.set_ylim(1.12, 1.28)
    axes.set(xlabel="time (us): VIN 2.0/3.3 V edges in 10 us and 300 mV dips in 1 us at the grey lines",
             ylabel="VCORE (V)", title=f"Line transients, no, half and full load ({NOTE})")
    axes.legend(fontsize=7)
    save(figure, "line_transient.png")


def scenario(folder):
    times, vcore = wave(folder, "scenario")
    figure, axes = plt.subplots(figsize=(8, 3))
    axes.plot([t * 1e6 for t in times], vcore, linewidth=0.8)
    axes.set_ylim(1.0, 1.35)
    for at, label in ((450, "50 uA"), (550, "range up"), (620, "3 mA"), (700, "0.1 mA"), (760, "3 mA"),
                      (820, "50 uA"), (880, "range down"), (980, "1 uA")):
        axes.axvline(at, color="0.8", linewidth=0.6)
        axes.text(at, 1.33, label, fontsize=7, rotation=90, va="top")
    axes.set(xlabel="time (us)", ylabel="VCORE (V)", title=f"Scenario with the sequencer at 20 MHz ({NOTE})")
    save(figure, "scenario.png")


def loop_gain(folder):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for run, label in (("typical_cload_4.7e-09_hirange_1_loadfrac_1", "4.7 nF, 3 mA"),
                       ("typical_cload_1e-10_hirange_1_loadfrac_1", "100 pF, 3 mA"),
                       ("typical_cload_1e-10_hirange_0_loadfrac_0", "100 pF, low range, no load")):
        freq, tv, ti = measure.read_loop(os.path.join(folder, "spec", "stability", run, "loop_fast_1.dat"))
        gain = [measure.loop_gain(v, i) for v, i in zip(tv, ti)]
        magnitude.semilogx(freq, [20 * math.log10(abs(g)) for g in gain], label=label)
        phase.semilogx(freq, measure.unwrapped_phase(gain), label=label)
    magnitude.axhline(0, color="0.6", linewidth=0.6)
    magnitude.set(ylabel="|T| (dB)", title=f"Fast-loop return ratio ({NOTE})", ylim=(-40, 70))
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    magnitude.legend(fontsize=7)
    save(figure, "fast_loop.png")


def range_change(folder):
    figure, axes = plt.subplots(figsize=(7, 3))
    runs = (("typical", "typical, CLK 20 MHz"), ("typical_seq_clk_1000000.0", "typical, CLK 1 MHz"),
            ("slow_cold", "slow_cold, CLK 20 MHz"), ("fast_hot", "fast_hot, CLK 20 MHz"))
    for run, label in runs:
        times, vcore = wave(folder, "range_change", run)
        axes.plot([t * 1e6 for t in times], vcore, linewidth=0.8, label=label)
    axes.axhspan(1.14, 1.26, color="0.92")
    axes.set(xlabel="time (us), request up at 30 us", ylabel="VCORE (V)",
             title="Sequenced range change at 50 uA (extracted core)")
    axes.legend(fontsize=7)
    save(figure, "range_change.png")


def noise(folder):
    figure, axes = plt.subplots(figsize=(6, 3))
    for run, label in (("typical_hirange_0.0", "low range, 25 uA"), ("typical_hirange_1.0", "high range, 1.5 mA")):
        # spectrum.dat holds the power density, V^2/Hz
        rows = measure.read_columns(os.path.join(folder, "spec", "noise", run, "spectrum.dat"), 2)
        axes.loglog([row[0] for row in rows], [math.sqrt(row[1]) * 1e9 for row in rows], label=label)
    axes.set(xlabel="frequency (Hz)", ylabel="VCORE noise (nV/sqrt(Hz))",
             title="Output noise from .noise, 1 nF (extracted core, typical)")
    axes.legend(fontsize=7)
    save(figure, "noise.png")


def model_step(folder):
    run = os.path.join(folder, "spec", "model", "typical")
    with open(os.path.join(run, "model_step_high.log")) as handle:
        model_step_at = float(next(line.split("=")[1] for line in handle if line.startswith("t_step")))
    figure, axes = plt.subplots(figsize=(6, 3))
    for name, step_at, label in (("vcore.dat", 20e-6, "extracted core"),
                                 ("model_step_high.dat", model_step_at, "real-number model")):
        times, vcore = measure.read_wave(os.path.join(run, name))
        picked = [((t - step_at) * 1e6, v) for t, v in zip(times, vcore) if -1e-6 <= t - step_at <= 10e-6]
        axes.plot([p[0] for p in picked], [p[1] for p in picked], label=label)
    axes.set(xlabel="time after the step (us)", ylabel="VCORE (V)",
             title="0.1 to 3 mA in 100 ns, high range, 1 nF (typical)")
    axes.legend(fontsize=7)
    save(figure, "model_step.png")


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/signoff/gyrail"
    datasheet = argv[2] if len(argv) > 2 else "build/datasheet"
    figures = {"startup": startup, "steps": steps, "scenario": scenario, "line_transient": line_transient,
               "loop_gain": loop_gain, "range_change": range_change, "model_step": model_step}
    chosen = argv[3].split(",") if len(argv) > 3 else list(figures) + ["noise"]
    for name in chosen:
        if name == "noise":
            noise(datasheet)
        elif name in figures:
            figures[name](folder)
        else:
            raise SystemExit(f"plots: unknown figure {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
