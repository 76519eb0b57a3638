import argparse
import os
import sys

import numpy as np

from .waveforms import WaveformError, crossings, read_wrdata, run_folder, run_main, supply

MIN_SPREAD = 0.5
SETTLED = 1e-6


def window_part(time, values, start, end):
    """Points of a piecewise-linear waveform from start to end, with both ends interpolated."""
    if start < time[0] or end > time[-1]:
        raise WaveformError(f"window {start:g} to {end:g} s lies outside the run's {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return t, v


def mean(time, values, start, end):
    t, v = window_part(time, values, start, end)
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (end - start))


def fraction_above(time, values, level, start, end):
    """Fraction of the window spent above level, with the crossings interpolated."""
    t, v = window_part(time, values, start, end)
    edges = np.concatenate((crossings(t, v, level, "rising"), crossings(t, v, level, "falling")))
    t = np.sort(np.concatenate((t, edges)))
    middle = (t[1:] + t[:-1]) / 2
    high = np.interp(middle, time, values) > level
    return float(np.sum(np.diff(t)[high]) / (end - start))


def parse_window(text):
    try:
        start, end = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"window must be T0:T1 in seconds, not {text!r}") from None
    if not end > start:
        raise argparse.ArgumentTypeError(f"window {text!r} must end after it starts")
    return start, end


def settled_mean(means):
    """Steady-state mean of a single-pole settling from three successive pattern means (Aitken's extrapolation).

    A linear RC load driven by a repeating pattern has pattern means m_k = m + a r^k, so three of them give m.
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
    if not 0 < ratio < 0.9:
        raise WaveformError(f"pattern means {first:.6g}, {second:.6g}, {third:.6g} V do not settle as one "
                            f"exponential (ratio {ratio:.3g})")
    return third + step_two * ratio / (1 - ratio), ratio


def pattern_windows(start, end, pattern):
    count = int(round((end - start) / pattern))
    if count < 1 or abs(count * pattern - (end - start)) > 1e-3 * pattern:
        raise WaveformError(f"window {start:g} to {end:g} s is not a whole number of {pattern:g} s patterns")
    return [(start + k * pattern, start + (k + 1) * pattern) for k in range(count)]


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


def measure(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.converter",
                                     description="converter null from two windows of known duty")
    parser.add_argument("--file", default="converter.txt", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--window", type=parse_window, action="append", required=True,
                        help="T0:T1 in seconds, given twice")
    parser.add_argument("--pattern", type=float, default=0,
                        help="length of the repeating pattern in seconds; the load's settling is then "
                             "extrapolated from the last three pattern means of each window")
    parser.add_argument("--mag", default="mag")
    parser.add_argument("--plus", default="vcp")
    parser.add_argument("--minus", default="vcn")
    args = parser.parse_args(argv)
    if len(args.window) != 2:
        raise WaveformError(f"exactly two windows are needed, {len(args.window)} given")

    vdd = supply()
    path = os.path.join(run_folder(), args.file)
    time, v = read_wrdata(path, [args.mag, args.plus, args.minus])
    difference = v[args.plus] - v[args.minus]

    duty, diff, ratio = [], [], []
    for start, end in args.window:
        duty.append(100 * fraction_above(time, v[args.mag], vdd / 2, start, end))
        if args.pattern:
            means = [mean(time, difference, *part) for part in pattern_windows(start, end, args.pattern)]
            settled, found = settled_mean(means)
            diff.append(settled)
            ratio.append(found)
        else:
            diff.append(mean(time, difference, start, end))
    estimate, bracketed = null(duty[0], diff[0], duty[1], diff[1])
    figures = [
        ("null_pct", estimate),
        ("null_bracketed", int(bracketed)),
        ("duty_a_pct", duty[0]),
        ("duty_b_pct", duty[1]),
        ("diff_a_mv", diff[0] * 1e3),
        ("diff_b_mv", diff[1] * 1e3),
    ]
    if args.pattern:
        figures += [("settle_ratio_a", ratio[0]), ("settle_ratio_b", ratio[1])]
    return figures


if __name__ == "__main__":
    sys.exit(run_main(measure))
