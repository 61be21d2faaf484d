#!/usr/bin/env python3
"""Figures from the waveforms and loop gains that the benches write with wrdata.

Run after a deck as `python3 benches/measure.py BENCH`, in the bench's run folder
($SIGNOFF_DIR, or the current folder). Prints `name = number` lines and exits
non-zero when a file is missing, garbled or gives no answer.
"""
import cmath
import math
import os
import sys


class MeasureError(Exception):
    pass


# reading wrdata files

def text_rows(path):
    """(line number, words) of each line that is neither blank nor a # comment."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if words and not words[0].startswith("#"):
                yield number, words


def read_columns(path, count):
    """Rows of `count` numbers from a wrdata file (scale and value pairs kept as written)."""
    rows = []
    for number, words in text_rows(path):
        if len(words) != count:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: nan or inf")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return rows


def read_wave(path):
    """Time and one voltage from `wrdata path v(x)`."""
    rows = read_columns(path, 2)
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return times, [row[1] for row in rows]


def read_loop(path):
    """Frequency, Tv and Ti from `wrdata path re(tv) im(tv) re(ti) im(ti)`."""
    rows = read_columns(path, 8)
    freq = [row[0] for row in rows]
    tv = [complex(row[1], row[3]) for row in rows]
    ti = [complex(row[5], row[7]) for row in rows]
    return freq, tv, ti


# waveform figures

def window(times, values, start, stop):
    picked = [v for t, v in zip(times, values) if start <= t <= stop]
    if not picked:
        raise MeasureError(f"no samples between {start} and {stop} s")
    return picked


def settled_level(times, values, start, stop):
    """Time-weighted mean over [start, stop]."""
    if stop <= start:
        raise MeasureError("empty settling window")
    area = 0.0
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        lo, hi = max(t0, start), min(t1, stop)
        if hi <= lo:
            continue
        slope = (v1 - v0) / (t1 - t0)
        area += (hi - lo) * (v0 + slope * ((lo + hi) / 2 - t0))
    if times[0] > start or times[-1] < stop:
        raise MeasureError(f"waveform does not cover {start} to {stop} s")
    return area / (stop - start)


def undershoot(times, values, step, settle=2e-6, after=20e-6):
    """Settled level before `step` less the lowest value in the `after` seconds from it, in V."""
    level = settled_level(times, values, step - settle, step)
    return level - min(window(times, values, step, step + after))


def overshoot(times, values, step, settle=2e-6, after=20e-6):
    level = settled_level(times, values, step - settle, step)
    return max(window(times, values, step, step + after)) - level


def settle_time(times, values, start, low, high):
    """Seconds from `start` until the waveform enters [low, high] for the last time."""
    inside = [low <= v <= high for v in values]
    if not inside[-1]:
        raise MeasureError(f"not settled inside {low} to {high} V at the end ({values[-1]:.4g} V)")
    entry = None
    for t, now, before in zip(times[1:], inside[1:], inside[:-1]):
        if now and not before:
            entry = t
    if entry is None:
        entry = times[0] if inside[0] else None
    if entry is None:
        raise MeasureError("no entry found")
    return max(entry - start, 0.0)


def worst_error(times, values, windows, target):
    """Largest |v - target| over the listed (start, stop) windows."""
    worst = None
    for start, stop in windows:
        for value in window(times, values, start, stop):
            error = abs(value - target)
            worst = error if worst is None else max(worst, error)
    return worst


def deviation(times, values, start, stop, reference):
    """Largest |v - reference| over one window."""
    return max(abs(value - reference) for value in window(times, values, start, stop))


# loop gain

def loop_gain(tv, ti):
    """Middlebrook's double injection: T from the voltage and current return ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def unwrapped_phase(gain):
    """Phase in degrees, unwrapped from the lowest frequency up."""
    phases = [math.degrees(cmath.phase(gain[0]))]
    for value in gain[1:]:
        phase = math.degrees(cmath.phase(value))
        phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def phase_margin(freq, gain):
    """Lowest phase margin, in degrees, over the falling unity crossings of |T|.

    T is the return ratio with the loop's own inversion taken out, so a loop with
    negative feedback has a phase near 0 where its gain is high, and the margin is
    its distance from -180 degrees (negative for positive feedback). Only falling
    crossings count, so a gain that rises through unity below a loop's band is
    not read as a crossover.
    """
    peak = max(abs(value) for value in gain)
    if peak <= 1:
        raise MeasureError(f"loop gain peaks at {peak:.3g}, never above 1")
    phases = unwrapped_phase(gain)
    margins = []
    for index in range(1, len(gain)):
        before, after = abs(gain[index - 1]), abs(gain[index])
        if before > 1 >= after:
            # interpolate the phase on log magnitude
            share = math.log(before) / (math.log(before) - math.log(after))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            margins.append((phase + 360) % 360 - 180)
    if not margins:
        raise MeasureError("no unity crossing in the swept band")
    return min(margins)


# benches

VFB_TOLERANCE = 3e-3
SETTLE_SHARE = 0.01
NOISE_BAND = (10.0, 1e5)


def check_regulating(folder, params):
    """Fail a run whose VFB is off VREF by more than 3 mV in the 2 us before vfb_check.

    A transient that starts from an operating point away from regulation can pass
    its row while the product would fail, so every bench in REGULATED checks this
    before its first event.
    """
    if "vfb_check" not in params:
        raise MeasureError("params.txt has no vfb_check time")
    times, error = read_wave(os.path.join(folder, "vfb.dat"))
    check = params["vfb_check"]
    offset = settled_level(times, error, check - 2e-6, check)
    if abs(offset) > VFB_TOLERANCE:
        raise MeasureError(f"VFB is {1e3 * offset:.2f} mV off VREF before the first event")


def figure(name, value):
    print(f"{name} = {value:.6g}")


# The slow loop's gain in regulation is 59 dB or more; an operating point that
# ngspice reached only through its transient fallback gave 0.4 dB, and a margin.
MIN_SLOW_GAIN_DB = 40.0


def bench_stability(folder, params):
    """Both loops' margins for each load capacitor the deck ran, a line each.

    The deck writes loop_fast_N.dat and loop_slow_N.dat for its Nth capacitor,
    N = 1, 2, ...; the first pair must be there, and each pair whole."""
    case = 1
    while case == 1 or any(os.path.isfile(os.path.join(folder, f"loop_{loop}_{case}.dat"))
                           for loop in ("fast", "slow")):
        for loop in ("fast", "slow"):
            freq, tv, ti = read_loop(os.path.join(folder, f"loop_{loop}_{case}.dat"))
            gain = [loop_gain(v, i) for v, i in zip(tv, ti)]
            peak = 20 * math.log10(max(abs(value) for value in gain))
            if loop == "slow" and peak < MIN_SLOW_GAIN_DB:
                raise MeasureError(f"slow loop gain peaks at {peak:.1f} dB, under {MIN_SLOW_GAIN_DB:g}: "
                                   "not regulating")
            figure(f"pm_{loop}_deg", phase_margin(freq, gain))
            figure(f"peak_gain_{loop}_db", peak)
        case += 1


def bench_startup(folder, params):
    """Settled VCORE at the end, and the wake time from enable.

    A VCORE that is outside the window at the end of the run has not woken within
    it: the wake figure is then the run's length after enable, a lower bound, so
    the row fails rather than the run.
    """
    times, vcore = read_wave(os.path.join(folder, "vcore.dat"))
    enable = params["t_enable"]
    figure("vcore_settled_v", settled_level(times, vcore, times[-1] - 20e-6, times[-1]))
    try:
        wake = settle_time(times, vcore, enable, 1.14, 1.26)
    except MeasureError as error:
        print(f"measure: {error}; wake_us is a lower bound", file=sys.stderr)
        wake = times[-1] - enable
    figure("wake_us", 1e6 * wake)


def bench_step(folder, params):
    """Undershoot after the load step and, where the deck asks for it, the recovery.

    The recovery is the largest |VCORE - level before the step| from t_recover
    after the step to the end of the run.
    """
    times, vcore = read_wave(os.path.join(folder, "vcore.dat"))
    step = params["t_step"]
    level = settled_level(times, vcore, step - 2e-6, step)
    figure("undershoot_mv", 1e3 * undershoot(times, vcore, step, after=params.get("t_after", 20e-6)))
    figure("settled_v", level)
    if "t_recover" in params:
        start = step + params["t_recover"]
        if start >= times[-1]:
            raise MeasureError(f"the run ends before the recovery time {start} s")
        figure("recovery_mv", 1e3 * deviation(times, vcore, start, times[-1], level))


def bench_iq(folder, params):
    times, current = read_wave(os.path.join(folder, "iin.dat"))
    for name in ("low", "high"):
        start, stop = params[f"{name}_start"], params[f"{name}_stop"]
        figure(f"iq_{name}_ua", 1e6 * settled_level(times, current, start, stop))


def read_cases(path):
    """Rows of `case value value ...` that a deck echoed, keyed by case."""
    cases = {}
    width = None
    for number, words in text_rows(path):
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        if width is None:
            width = len(values)
        if not values or len(values) != width or any(math.isnan(v) for v in values):
            raise MeasureError(f"{path}:{number}: garbled row")
        cases[words[0]] = values
    if not cases:
        raise MeasureError(f"{path}: no cases")
    return cases


def bench_dc(folder, params):
    """Lowest and highest VCORE over the cases, and the range step of VCORE - VAMP at 50 uA."""
    cases = read_cases(os.path.join(folder, "dc.txt"))
    vcore = [row[0] for row in cases.values()]
    figure("vcore_min_v", min(vcore))
    figure("vcore_max_v", max(vcore))
    if "l50u" in cases and "h50u" in cases:
        low, high = cases["l50u"], cases["h50u"]
        figure("vsg_step_mv", 1e3 * abs((high[0] - high[1]) - (low[0] - low[1])))
        figure("small_seg_low_ua", 1e6 * abs(low[2]))
        figure("large_seg_high_ua", 1e6 * abs(high[3]))
        figure("small_seg_high_ua", 1e6 * abs(high[2]))


def interpolate_log(freq, values, at):
    for index in range(1, len(freq)):
        if freq[index - 1] <= at <= freq[index]:
            share = math.log(at / freq[index - 1]) / math.log(freq[index] / freq[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"{at} Hz is outside the sweep")


def bench_psrr(folder, params):
    rows = read_columns(os.path.join(folder, "psrr.dat"), 4)
    freq = [row[0] for row in rows]
    gain_db = [20 * math.log10(abs(complex(row[1], row[3]))) for row in rows]
    figure("psrr_10k_db", -interpolate_log(freq, gain_db, 1e4))
    figure("psrr_1k_db", -interpolate_log(freq, gain_db, 1e3))
    figure("psrr_100k_db", -interpolate_log(freq, gain_db, 1e5))


def bench_range_change(folder, params):
    """Largest VCORE excursion from its settled level, from the request up to the end."""
    times, vcore = read_wave(os.path.join(folder, "vcore.dat"))
    up, down = params["t_up"], params["t_down"]
    level = settled_level(times, vcore, up - 5e-6, up)
    climb = deviation(times, vcore, up, down, level)
    descent = deviation(times, vcore, down, params["t_end"], level)
    figure("vcore_dev_mv", 1e3 * max(climb, descent))
    figure("vcore_dev_up_mv", 1e3 * climb)
    figure("vcore_dev_down_mv", 1e3 * descent)


def read_windows(path, kinds=("settle",)):
    """{kind: [(start, stop), ...]} from `KIND START STOP` lines; every kind must appear."""
    windows = {kind: [] for kind in kinds}
    for number, words in text_rows(path):
        try:
            if words[0] not in windows or len(words) != 3:
                raise ValueError
            start, stop = float(words[1]), float(words[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: garbled window")
        if stop <= start:
            raise MeasureError(f"{path}:{number}: empty window")
        windows[words[0]].append((start, stop))
    for kind, spans in windows.items():
        if not spans:
            raise MeasureError(f"{path}: no {kind} windows")
    return windows


def bench_scenario(folder, params):
    """Worst settled |VCORE - 1.2 V| over the deck's settled windows."""
    times, vcore = read_wave(os.path.join(folder, "vcore.dat"))
    windows = read_windows(os.path.join(folder, "windows.txt"))["settle"]
    figure("vcore_error_mv", 1e3 * worst_error(times, vcore, windows, 1.2))


def bench_windup(folder, params):
    """Highest VCORE after the short on VCORE is released."""
    times, vcore = read_wave(os.path.join(folder, "vcore.dat"))
    release = params["t_release"]
    figure("windup_peak_v", max(window(times, vcore, release, times[-1])))
    figure("short_v", settled_level(times, vcore, release - 20e-6, release))


def peak_to_peak(times, values, start, stop):
    picked = window(times, values, start, stop)
    return max(picked) - min(picked)


def bench_ringing(folder, params):
    """Peak-to-peak VCORE late in the quiet window after rest and after a small step.

    A loop that oscillates from rest or rings on after a step keeps its swing to the
    end of each window; a damped one settles to the slow loop's drift of well under
    a millivolt.
    """
    times, vcore = read_wave(os.path.join(folder, "vcore.dat"))
    rest = peak_to_peak(times, vcore, params["rest_start"], params["rest_stop"])
    step = peak_to_peak(times, vcore, params["step_start"], params["step_stop"])
    figure("ring_rest_mv", 1e3 * rest)
    figure("ring_step_mv", 1e3 * step)
    figure("ring_mv", 1e3 * max(rest, step))


def bench_settling(folder, params):
    """Time from the load edge until VCORE stays within 1% of its final level.

    The final level is the mean of the last 10 us. A run whose level still moves
    by a tenth of the band between the last two 10 us stretches has not settled
    inside its window, and fails rather than reading short.
    """
    times, vcore = read_wave(os.path.join(folder, "vcore.dat"))
    end = times[-1]
    final = settled_level(times, vcore, end - 10e-6, end)
    earlier = settled_level(times, vcore, end - 20e-6, end - 10e-6)
    band = SETTLE_SHARE * abs(final)
    if abs(final - earlier) > band / 10:
        raise MeasureError(f"VCORE still moves {1e3 * (final - earlier):.2f} mV in the last 10 us; the window is too short")
    step = params["t_step"]
    figure("settle_us", 1e6 * settle_time(times, vcore, step, final - band, final + band))
    figure("settle_final_v", final)
    figure("settle_undershoot_mv", 1e3 * undershoot(times, vcore, step, after=end - step))


def bench_line(folder, params):
    """Lowest and highest VCORE through the supply cases, the 1.3 V swings and the 300 mV dips apart.

    Each window runs from a supply edge to the next load change or the end. The
    deviation is taken from the level settled in the 2 us before each window.
    """
    times, vcore = read_wave(os.path.join(folder, "vcore.dat"))
    windows = read_windows(os.path.join(folder, "windows.txt"), ("step", "dip"))
    for kind in ("step", "dip"):
        lows, highs, deviations = [], [], []
        for start, stop in windows[kind]:
            if stop > times[-1] * (1 + 1e-9):
                raise MeasureError(f"the {kind} window up to {stop} s runs past the end of the run")
            picked = window(times, vcore, start, stop)
            lows.append(min(picked))
            highs.append(max(picked))
            level = settled_level(times, vcore, start - 2e-6, start)
            deviations.append(deviation(times, vcore, start, stop, level))
        figure(f"line_{kind}_min_v", min(lows))
        figure(f"line_{kind}_max_v", max(highs))
        figure(f"line_{kind}_dev_mv", 1e3 * max(deviations))


def bench_regulation(folder, params):
    """Load regulation at the corner's supply and line regulation over 2.0 to 3.3 V.

    regulation.txt has `supply hirange vin iload vcore_offset vfb_error` rows,
    supply 0 standing for the corner's own and vcore_offset being VCORE less
    1.2 V, with zero and full load in each range. The line figure of each range
    is the larger in size of its two loads.
    """
    rows = read_columns(os.path.join(folder, "regulation.txt"), 6)
    for supply, hirange, vin, load, vcore, error in rows:
        if abs(error) > VFB_TOLERANCE:
            raise MeasureError(f"VFB is {1e3 * error:.2f} mV off VREF at {vin:g} V, {1e6 * load:g} uA")
    for name, hirange in (("low", 0), ("high", 1)):
        cases = {}
        for row in rows:
            if row[1] == hirange:
                cases.setdefault(row[0], []).append(row)
        if sorted(cases) != [0, 2.0, 3.3] or any(len(pair) != 2 for pair in cases.values()):
            raise MeasureError(f"the {name} range needs two loads at the corner's supply, 2.0 and 3.3 V")
        for pair in cases.values():
            pair.sort(key=lambda row: row[3])
            if pair[0][3] != 0 or pair[1][3] <= 0:
                raise MeasureError(f"the {name} range needs a zero and a full load")
        light, full = cases[0]
        drop = light[4] - full[4]
        figure(f"load_reg_{name}_mv", 1e3 * drop)
        figure(f"load_reg_{name}_mv_per_ma", drop / full[3])
        slopes = []
        for index, label in ((0, "zero"), (1, "full")):
            low, high = cases[2.0][index], cases[3.3][index]
            if high[2] <= low[2]:
                raise MeasureError(f"in the {name} range VIN at 3.3 V is not above VIN at 2.0 V")
            slope = 1e3 * (high[4] - low[4]) / (high[2] - low[2])
            figure(f"line_reg_{name}_{label}_mv_per_v", slope)
            slopes.append(slope)
        figure(f"line_reg_{name}_mv_per_v", max(slopes, key=abs))


# ngspice noise

def read_raw(path):
    """Names and points of an ngspice ASCII raw file (`set filetype=ascii`, `write`)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().split("\n")
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        first = lines.index("Variables:") + 1
        start = lines.index("Values:") + 1
        names = [lines[first + index].split("\t")[2] for index in range(count)]
    except (KeyError, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ASCII raw file")
    if count < 2 or points < 1:
        raise MeasureError(f"{path}: no data")
    words = [line.split() for line in lines[start:] if line.strip()]
    if len(words) != count * points:
        raise MeasureError(f"{path}: {len(words)} values, expected {count * points}")
    values = []
    for index, row in enumerate(words):
        try:
            if len(row) != (2 if index % count == 0 else 1):
                raise ValueError
            value = float(row[-1])
        except ValueError:
            raise MeasureError(f"{path}: garbled value {index}")
        if math.isnan(value) or math.isinf(value):
            raise MeasureError(f"{path}: nan or inf")
        values.append(value)
    return names, [values[point * count:(point + 1) * count] for point in range(points)]


def noise_sources(names, point):
    """(name, value) of each noise generator of an output noise plot.

    ngspice lists each device's total as well as its generators, whose names are
    the total's with a suffix after "_"; the totals are left out. The generator
    list is taken over the device totals because ngspice 45 writes wrong device
    totals for OSDI devices in the integrated plot.
    """
    prefixes = ("onoise_total_", "onoise_")
    named = [(name, value) for name, value in zip(names, point)
             if name.startswith(prefixes[1]) and name not in ("onoise_spectrum", "onoise_total")]
    keys = [name[len(prefixes[0]):] if name.startswith(prefixes[0]) else name[len(prefixes[1]):] for name, _ in named]
    parents = {key[:index] for key in keys for index, letter in enumerate(key) if letter == "_"}
    return [(key, value) for key, (_, value) in zip(keys, named) if key not in parents]


def output_total(names, point, path):
    for name in ("onoise_spectrum", "onoise_total"):
        if name in names:
            return point[names.index(name)]
    raise MeasureError(f"{path}: no output noise total")


def power_law_integral(freq, density, start, stop):
    """Integral of a density over [start, stop], each segment taken as a power law."""
    if freq[0] > start * (1 + 1e-9) or freq[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the spectrum does not cover {start:g} to {stop:g} Hz")
    total = 0.0
    for (f0, d0), (f1, d1) in zip(zip(freq, density), zip(freq[1:], density[1:])):
        lo, hi = max(f0, start), min(f1, stop)
        if hi <= lo:
            continue
        if d0 <= 0 or d1 <= 0:
            raise MeasureError(f"the density is not positive near {f0:g} Hz")
        slope = math.log(d1 / d0) / math.log(f1 / f0)
        at = d0 * (lo / f0) ** slope
        if abs(slope + 1) < 1e-9:
            total += at * lo * math.log(hi / lo)
        else:
            total += at * lo / (slope + 1) * ((hi / lo) ** (slope + 1) - 1)
    return total


def rhigh_source(key):
    """The kit's rhigh is an r3_cmc device NR1 in a subcircuit; it is the design's only r3_cmc resistor."""
    return ".nr1_" in key


def bench_noise(folder, params):
    """Output noise of VCORE from .noise, with checks that make a low reading fail.

    The deck writes the spectrum over 10 Hz to 100 kHz (V^2/Hz), the integrated
    plot of that sweep (band.raw) and a sweep at a point a decade (spot.raw).
    """
    operating = read_params_file(os.path.join(folder, "op.txt"))
    if abs(operating["vfb"] - operating["vref"]) > VFB_TOLERANCE:
        raise MeasureError(f"VFB is {1e3 * (operating['vfb'] - operating['vref']):.2f} mV off VREF at the operating point")

    rows = read_columns(os.path.join(folder, "spectrum.dat"), 2)
    freq = [row[0] for row in rows]
    density = [row[1] for row in rows]
    if any(later <= earlier for earlier, later in zip(freq, freq[1:])) or freq[0] <= 0:
        raise MeasureError("spectrum.dat: frequencies are not rising")
    total = power_law_integral(freq, density, NOISE_BAND[0], NOISE_BAND[1])

    names, (band,) = read_band(os.path.join(folder, "band.raw"))
    reported = output_total(names, band, "band.raw")
    if abs(reported - total) > 0.02 * total:
        raise MeasureError(f"ngspice integrates {reported:.4g} V^2 and the spectrum {total:.4g} V^2")
    figure("noise_uv_rms", 1e6 * math.sqrt(total))
    for name, at in (("noise_1k_nv", 1e3), ("noise_10k_nv", 1e4)):
        figure(name, 1e9 * math.exp(interpolate_log(freq, [math.log(value) for value in density], at) / 2))

    spot_names, spots = read_raw(os.path.join(folder, "spot.raw"))
    plots = [(names, band, "the band")] + [(spot_names, point, f"{point[0]:g} Hz") for point in spots]
    negative = []
    for plot_names, point, where in plots:
        sources = noise_sources(plot_names, point)
        whole = output_total(plot_names, point, where)
        summed = sum(value for _, value in sources)
        if not sources or abs(summed - whole) > 0.01 * whole:
            raise MeasureError(f"at {where} the generators add to {summed:.4g}, the output to {whole:.4g}")
        negative += [f"{key} at {where}" for key, value in sources if value < -1e-6 * whole]
    figure("noise_negative_sources", len(negative))
    if negative:
        raise MeasureError(f"negative noise, so the total reads low: {', '.join(negative[:5])}")

    rhigh = [value for key, value in noise_sources(names, band) if rhigh_source(key)]
    if not rhigh or sum(rhigh) <= 0:
        raise MeasureError("no rhigh resistor makes noise")
    figure("noise_rhigh_uv_rms", 1e6 * math.sqrt(sum(rhigh)))
    figure("noise_rhigh_share_pct", 100 * sum(rhigh) / total)
    nearest = min(spots, key=lambda point: abs(math.log(point[0] / 1e3)))
    if abs(math.log10(nearest[0] / 1e3)) > 0.01:
        raise MeasureError("spot.raw has no point at 1 kHz")
    divider = [value for key, value in noise_sources(spot_names, nearest) if rhigh_source(key) and ".xdiv." in key]
    if not divider:
        raise MeasureError("spot.raw has no noise from the divider")
    figure("noise_div_1k_nv", 1e9 * math.sqrt(max(sum(divider), 0.0)))


def read_band(path):
    names, points = read_raw(path)
    if len(points) != 1:
        raise MeasureError(f"{path}: {len(points)} points, expected the one integrated point")
    return names, points


BENCHES = {"startup": bench_startup, "scenario": bench_scenario, "dc": bench_dc, "iq": bench_iq,
           "undershoot": bench_step, "stability": bench_stability, "range_change": bench_range_change,
           "psrr": bench_psrr, "windup": bench_windup, "ringing": bench_ringing, "noise": bench_noise,
           "line": bench_line, "settling": bench_settling, "regulation": bench_regulation}

# Transient benches that must regulate before their first event. The start-up
# bench is not one: its first event is the enable, before which nothing
# regulates, and its rows judge the settled VCORE directly.
REGULATED = {"scenario", "iq", "undershoot", "range_change", "windup", "ringing", "line", "settling"}


def read_params_file(path):
    """`name value` pairs from a file that a deck echoed."""
    params = {}
    for number, words in text_rows(path):
        try:
            if len(words) != 2:
                raise ValueError
            params[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: garbled line")
    return params


def read_params(folder):
    """`name value` pairs the deck wrote to params.txt, if it wrote one."""
    path = os.path.join(folder, "params.txt")
    return read_params_file(path) if os.path.isfile(path) else {}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        params = read_params(folder)
        if argv[1] in REGULATED:
            check_regulating(folder, params)
        BENCHES[argv[1]](folder, params)
    except (MeasureError, KeyError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
