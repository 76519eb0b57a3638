import argparse
import os
import re
import sys

import numpy as np

from .waveforms import WaveformError, crossings, read_wrdata, run_folder, run_main, supply

MIN_SPREAD = 0.5
# 0.01 point of duty: smaller steps are the simulator's scatter or a second, faster mode, and no longer move the null
SETTLED = 50e-6
MAX_RATIO = 0.9
EDGE_SPREAD = 0.01

WINDOW = re.compile(r"window (\w+): samples (\d+) to (\d+), pattern (\d+), high (\d+), toggles (\d+), jumps (\d+)$")
LEVELS = re.compile(r"levels ([+0-]+)$")


def read_case(path):
    """Windows (label, first sample, pattern length, repeats, high, toggles, jumps) and the sample levels of a
    pattern file written by tools/make_cases.py, each window checked against the levels."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: pattern file not found")
    windows, levels = [], None
    with open(path) as handle:
        for line in handle:
            if not line.startswith("*"):
                continue
            text = line[1:].strip()
            found = WINDOW.match(text)
            if found:
                label = found.group(1)
                first, end, length, high, toggles, jumps = (int(part) for part in found.groups()[1:])
                if length < 1 or (end - first) % length or end <= first:
                    raise WaveformError(f"{path}: window {label} is not a whole number of {length}-sample patterns")
                windows.append((label, first, length, (end - first) // length, high, toggles, jumps))
            elif text.startswith("window "):
                raise WaveformError(f"{path}: unreadable window line: {text[:80]!r}")
            elif text.startswith("levels"):
                found = LEVELS.match(text)
                if not found:
                    raise WaveformError(f"{path}: unreadable levels line: {text[:80]!r}")
                levels = np.array([{"+": 1, "0": 0, "-": -1}[c] for c in found.group(1)])
    if levels is None:
        raise WaveformError(f"{path}: no levels line")
    if len(windows) != 3:
        raise WaveformError(f"{path}: {len(windows)} windows, three needed (two duties and a toggle check)")

    for label, first, length, repeats, high, toggles, jumps in windows:
        if first + length * repeats > levels.size:
            raise WaveformError(f"{path}: window {label} runs past the {levels.size} levels")
        pattern = levels[first:first + length]
        if not np.array_equal(levels[first:first + length * repeats], np.tile(pattern, repeats)):
            raise WaveformError(f"{path}: window {label} does not repeat one pattern")
        counted = pattern_counts(pattern)
        if counted != (high, toggles, jumps):
            raise WaveformError(f"{path}: window {label} states high, toggles and jumps {(high, toggles, jumps)} "
                                f"but its levels give {counted}")
    return windows, levels


def pattern_counts(levels):
    """MAG-high samples, MAG toggles and direct jumps of a cyclic pattern of levels (+1, 0, -1)."""
    levels = np.asarray(levels)
    following = np.roll(levels, -1)
    high = levels != 0
    return (int(np.count_nonzero(high)), int(np.count_nonzero(high != (following != 0))),
            int(np.count_nonzero(np.abs(levels - following) == 2)))


def clock_edges(time, clock, level):
    """Falling crossings of the retiming clock, which must come at one period."""
    edges = crossings(time, clock, level, "falling")
    if edges.size < 3:
        raise WaveformError(f"{edges.size} falling clock edges in the run, too few to time the samples")
    spacing = np.diff(edges)
    period = float(np.median(spacing))
    if np.any(np.abs(spacing - period) > EDGE_SPREAD * period):
        index = int(np.argmax(np.abs(spacing - period)))
        raise WaveformError(f"clock edge {index + 1} comes {spacing[index]:g} s after the one before, "
                            f"against a period of {period:g} s")
    return edges, period


def check_mag(time, mag, level, edges, levels, first, count):
    """MAG read midway between the clock edges that hold each sample must match the pattern."""
    if first + count + 1 > edges.size:
        raise WaveformError(f"samples {first} to {first + count} are read between {first + count + 1} clock edges, "
                            f"{first + count + 1} needed, the run has {edges.size}")
    middle = (edges[first:first + count] + edges[first + 1:first + count + 1]) / 2
    read = np.interp(middle, time, mag) > level
    wanted = levels[first:first + count] != 0
    wrong = np.nonzero(read != wanted)[0]
    if wrong.size:
        k = first + int(wrong[0])
        raise WaveformError(f"MAG reads {int(read[wrong[0]])} at sample {k} where the pattern holds "
                            f"{int(wanted[wrong[0]])} ({wrong.size} samples differ)")


def mean(time, values, start, end):
    """Time average of a piecewise-linear waveform from start to end, with both ends interpolated."""
    if start < time[0] or end > time[-1] or not end > start:
        raise WaveformError(f"interval {start:g} to {end:g} s lies outside the run's {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (end - start))


def pattern_means(time, values, edges, first, length, repeats):
    return [mean(time, values, edges[first + k * length], edges[first + (k + 1) * length]) for k in range(repeats)]


def settled_mean(means):
    """Steady-state mean of a single-pole settling from its last three pattern means (Aitken's extrapolation),
    with the ratio of successive steps, or the last mean and a ratio of 0 once the last step is below SETTLED.

    A linear RC load driven by a repeating pattern has pattern means m_k = m + a r^k with 0 < r < 1.
    """
    if len(means) < 3:
        raise WaveformError(f"a window needs three whole patterns, it holds {len(means)}")
    first, second, third = means[-3:]
    step_one, step_two = second - first, third - second
    if abs(step_two) <= SETTLED:
        return third, 0.0
    if step_one == 0:
        raise WaveformError("pattern means stalled and then moved, which is no single-pole settling")
    ratio = step_two / step_one
    if not 0 < ratio < MAX_RATIO:
        raise WaveformError(f"pattern means {first:.6g}, {second:.6g}, {third:.6g} V do not settle as one "
                            f"exponential (ratio {ratio:.3g}, must lie between 0 and {MAX_RATIO:g})")
    return third + step_two * ratio / (1 - ratio), ratio


def null(duty_a, diff_a, duty_b, diff_b):
    """Duty at which the mean differential output crosses zero, and whether the two windows bracket it.

    The converter is linear in the duty, so a null outside the windows is still found, by extrapolation.
    """
    found = (f"duty_a {duty_a:.4f} %, diff_a {diff_a * 1e3:.4f} mV, "
             f"duty_b {duty_b:.4f} %, diff_b {diff_b * 1e3:.4f} mV")
    if abs(duty_a - duty_b) < MIN_SPREAD:
        raise WaveformError(f"the windows' duties are within {MIN_SPREAD:g} points, the same duty to "
                            f"this measurement, so no null can be found ({found})")
    if diff_a == diff_b:
        raise WaveformError(f"the mean differential output is the same in both windows ({found})")
    estimate = duty_a - diff_a * (duty_b - duty_a) / (diff_b - diff_a)
    return estimate, diff_a * diff_b <= 0


def charge_per_toggle(rate_one, diff_one, rate_two, diff_two, gain, current, period):
    """Charge that each MAG toggle moves into R1's branch, from two windows of one duty and different toggle rates.

    A toggle rate f (toggles a sample) acts as an extra duty of f q / (I T), so the output moves by
    gain f q / (I T), with gain in volts per unit duty.
    """
    if abs(rate_one - rate_two) < 0.05:
        raise WaveformError(f"toggle rates {rate_one:.3g} and {rate_two:.3g} a sample are too close to "
                            f"separate the charge per toggle")
    if gain == 0 or not current > 0:
        raise WaveformError(f"no charge per toggle from a gain of {gain:g} V and a tail current of {current:g} A")
    return (diff_one - diff_two) / (gain * (rate_one - rate_two)) * current * period


def window_figures(labels, duty, rate, settled, ratio):
    figures = []
    for label in labels:
        figures += [
            (f"duty_{label}_pct", duty[label]),
            (f"toggles_{label}", rate[label]),
            (f"diff_{label}_mv", settled[label] * 1e3),
            (f"settle_ratio_{label}", ratio[label]),
        ]
    return figures


def measure(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.converter",
                                     description="converter null from flip-flop patterns of known counted duty")
    parser.add_argument("--file", default="converter.txt", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--case", required=True, help="pattern file written by tools/make_cases.py")
    parser.add_argument("--clock", default="ph2")
    parser.add_argument("--mag", default="mag")
    parser.add_argument("--plus", default="vcp")
    parser.add_argument("--minus", default="vcn")
    parser.add_argument("--supply", default="i(vconv)", help="vector of the converter's supply current")
    parser.add_argument("--windows", nargs="+", metavar="LABEL",
                        help="windows measured, by label (default: all); the first two place the null, and a third "
                             "that shares one of their duties gives the charge per toggle")
    args = parser.parse_args(argv)

    windows, levels = read_case(args.case)
    if args.windows:
        unknown = sorted(set(args.windows) - {window[0] for window in windows})
        if unknown:
            raise WaveformError(f"no window {', '.join(unknown)} in {args.case}")
        windows = [window for window in windows if window[0] in args.windows]
    if len(windows) < 2:
        raise WaveformError(f"the null needs two windows, {len(windows)} measured")
    vdd = supply()
    path = os.path.join(run_folder(), args.file)
    time, v = read_wrdata(path, [args.clock, args.mag, args.plus, args.minus, args.supply])
    difference = v[args.plus] - v[args.minus]
    edges, period = clock_edges(time, v[args.clock], vdd / 2)

    duty, rate, settled, last, ratio = {}, {}, {}, {}, {}
    for label, first, length, repeats, high, toggles, jumps in windows:
        check_mag(time, v[args.mag], vdd / 2, edges, levels, first, length * repeats)
        duty[label] = 100.0 * high / length
        rate[label] = toggles / length
        means = pattern_means(time, difference, edges, first, length, repeats)
        settled[label], ratio[label] = settled_mean(means)
        last[label] = means[-1]

    labels = [window[0] for window in windows]
    one, two = labels[:2]
    estimate, bracketed = null(duty[one], settled[one], duty[two], settled[two])
    estimate_last, _ = null(duty[one], last[one], duty[two], last[two])
    figures = [("null_pct", estimate), ("null_bracketed", int(bracketed)), ("null_last_pattern_pct", estimate_last)]
    if len(labels) == 2:
        return figures + window_figures(labels, duty, rate, settled, ratio)

    # window three shares one of the first two windows' duty
    three = labels[2]
    pair = [label for label in (one, two) if abs(duty[label] - duty[three]) < 1e-9]
    if not pair:
        raise WaveformError(f"window {three} shares neither window's duty ({duty[three]:g} %), "
                            f"so no charge per toggle can be found")
    same = pair[0]
    _, first, length, repeats = next(window for window in windows if window[0] == same)[:4]
    current = mean(time, v[args.supply], edges[first + (repeats - 1) * length], edges[first + repeats * length])
    gain = (settled[two] - settled[one]) / ((duty[two] - duty[one]) / 100)
    charge = charge_per_toggle(rate[same], settled[same], rate[three], settled[three], gain, current, period)

    figures += [("charge_per_toggle_fc", charge * 1e15), ("tail_ua", current * 1e6)]
    return figures + window_figures(labels, duty, rate, settled, ratio)


if __name__ == "__main__":
    sys.exit(run_main(measure))
