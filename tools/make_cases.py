#!/usr/bin/env python3
"""Write the project's own test inputs into tests/cases/ as ngspice include files."""
import argparse
import os
import sys
import zlib

import numpy as np

CASES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tests", "cases")

STEP = 1e-9
BAND = (2e6, 40e6)
LOAD = 50.0
PERIOD = 10e-9
EDGE = 100e-12
THRESHOLD = 90e-3
CLEARANCE = 20e-3

RECORDS = [
    ("if_m15dbm_a", -15, "record-a", 40e-6),
    ("if_m15dbm_b", -15, "record-b", 40e-6),
    ("if_m20dbm_c", -20, "record-c", 2e-6),
    ("if_m10dbm_d", -10, "record-d", 2e-6),
]

# name, windows of (periods, outer samples per pattern), pattern, sigma, phase, seed name
STAIRS = [
    ("conv_stair", [(60, 3), (50, 4)], 10, 0.1, 2.5e-9, "converter-stair"),
]

# name, quiet lead-in, probe pattern, zero crossing in the period, full scale, record, its part and where it goes
PROBES = [
    ("quantizer_probe", 0.2e-6, "NPRPNRNPFPNF", 4.4e-9, 90e-3, "if_m20dbm_c", (0.4e-6, 1.47e-6), 0.33e-6),
]
RAMP_HALF = 3e-9


def seed(name):
    return zlib.crc32(name.encode())


def emf_rms(dbm):
    # a matched 50 ohm source delivers P into 50 ohm with an EMF of 2 sqrt(P R)
    return 2 * np.sqrt(10 ** (dbm / 10) * 1e-3 * LOAD)


def band_limited(count, step, band, rng):
    noise = rng.standard_normal(count)
    spectrum = np.fft.rfft(noise)
    frequency = np.fft.rfftfreq(count, step)
    spectrum[(frequency < band[0]) | (frequency > band[1])] = 0
    return np.fft.irfft(spectrum, count)


def record(dbm, seed_name, length):
    count = int(round(length / STEP))
    rng = np.random.default_rng(seed(seed_name))
    values = band_limited(count, STEP, BAND, rng)
    values *= emf_rms(dbm) / np.sqrt(np.mean(values ** 2))
    return np.arange(count) * STEP, values


def stair_levels(count, outer, sigma, rng):
    """A pattern of count Gaussian levels, exactly outer of them beyond the threshold, all clear of every threshold."""
    inner_levels, outer_levels = [], []
    while len(inner_levels) < count - outer or len(outer_levels) < outer:
        # round as written, so the clearance holds in the file
        level = float(number(sigma * rng.standard_normal()))
        distance = min(abs(level), abs(abs(level) - THRESHOLD))
        if distance < CLEARANCE:
            continue
        chosen = outer_levels if abs(level) > THRESHOLD else inner_levels
        wanted = outer if chosen is outer_levels else count - outer
        if len(chosen) < wanted:
            chosen.append(level)
    pattern = np.array(inner_levels + outer_levels)
    return pattern[rng.permutation(count)]


def staircase(windows, pattern, sigma, phase, seed_name):
    """Levels held for a period each, and the windows (start, end, duty) that they make."""
    rng = np.random.default_rng(seed(seed_name))
    levels, spans = [], []
    for periods, outer in windows:
        if periods % pattern:
            raise ValueError(f"a window of {periods} periods is not a whole number of {pattern}-sample patterns")
        repeat = stair_levels(pattern, outer, sigma, rng)
        start = len(levels) * PERIOD
        levels.extend(np.tile(repeat, periods // pattern))
        spans.append((start, len(levels) * PERIOD, 100.0 * outer / pattern))

    # level i holds from phase in period i - 1 to phase in period i
    time, values = [0.0], [levels[0]]
    for i in range(1, len(levels)):
        change = (i - 1) * PERIOD + phase
        time += [change, change + EDGE]
        values += [levels[i - 1], levels[i]]
    time.append(len(levels) * PERIOD)
    values.append(levels[-1])
    return np.array(time), np.array(values), np.array(levels), spans


def number(value):
    return f"{value:.4g}"


def nanoseconds(value):
    # times go out exactly, on the 1 ps grid
    return f"{round(value * 1e12) / 1e3:g}n"


def write_pwl(path, name, comments, time, values):
    lines = [f"* {line}" for line in comments]
    lines.append(f".subckt {name} p n")
    lines.append("v1 p n pwl(")
    lines += [f"+ {nanoseconds(t)} {number(v)}" for t, v in zip(time, values)]
    lines.append("+ )")
    lines.append(f".ends {name}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_bpwl(path, name, comments, time, values):
    # a behavioural source sets no breakpoint at each corner, which saves about a tenth of a channel
    # run; its pwl extrapolates past the last point, so time is clamped there to hold the last value
    lines = [f"* {line}" for line in comments]
    lines.append(f".subckt {name} p n")
    lines.append(f"b1 p n v=pwl(min(time, {nanoseconds(time[-1])}),")
    lines += [f"+ {nanoseconds(t)}, {number(v)}," for t, v in zip(time[:-1], values[:-1])]
    lines.append(f"+ {nanoseconds(time[-1])}, {number(values[-1])}")
    lines.append("+ )")
    lines.append(f".ends {name}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_pwl(path):
    """Times and values of an include written by write_pwl or write_bpwl, with its comment lines."""
    comments, time, values = [], [], []
    with open(path) as handle:
        for line in handle:
            if line.startswith("*"):
                comments.append(line[1:].strip())
            elif line.startswith("+ ") and line.strip() != "+ )":
                t, v = line[2:].replace(",", " ").split()
                time.append(float(t.removesuffix("n")) * 1e-9)
                values.append(float(v))
    return np.array(time), np.array(values), comments


def written_by(name):
    return f"written by tools/make_cases.py: python3 tools/make_cases.py tests/cases --only {name}"


def write_record(folder, name, dbm, seed_name, length):
    time, values = record(dbm, seed_name, length)
    comments = [
        written_by(name),
        f"flat {BAND[0] / 1e6:g} to {BAND[1] / 1e6:g} MHz Gaussian IF, {dbm:g} dBm into 50 ohm from a matched "
        f"50 ohm source, EMF {emf_rms(dbm) * 1e3:.2f} mV rms, {length * 1e6:g} us, step {STEP * 1e9:g} ns, "
        f"seed name {seed_name}",
    ]
    path = os.path.join(folder, name + ".sp")
    write_bpwl(path, name, comments, time, values)
    return path


def write_stair(folder, name, windows, pattern, sigma, phase, seed_name):
    time, values, _, spans = staircase(windows, pattern, sigma, phase, seed_name)
    comments = [
        written_by(name),
        f"differential levels held {PERIOD * 1e9:g} ns, changing {phase * 1e9:g} ns into the period with "
        f"{EDGE * 1e12:g} ps edges, sigma {sigma * 1e3:g} mV, {CLEARANCE * 1e3:g} mV clear of 0 and +/-90 mV, "
        f"pattern of {pattern} samples, seed name {seed_name}",
    ]
    for label, (start, end, duty) in zip("abcdefgh", spans):
        comments.append(f"window {label}: {start:.6g} to {end:.6g} s, MAG duty {duty:g} %")
    path = os.path.join(folder, name + ".sp")
    write_pwl(path, name, comments, time, values)
    return path


def probe_points(lead, pattern, crossing, full_scale, slope):
    """Full-scale levels and ramps through zero, one a period, after a quiet lead-in."""
    time, values = [0.0, lead], [0.0, 0.0]
    for index, kind in enumerate(pattern):
        centre = lead + index * PERIOD + crossing
        if kind in "PN":
            level = full_scale if kind == "P" else -full_scale
            time += [centre - 3e-9, centre + 1.5e-9]
            values += [level, level]
        else:
            rise = slope * RAMP_HALF if kind == "R" else -slope * RAMP_HALF
            time += [centre - RAMP_HALF, centre + RAMP_HALF]
            values += [-rise, rise]
    return time, values


def probed_record(lead, pattern, crossing, full_scale, record_name, part, place):
    """Aperture probes, then part of an IF record placed at place, ramps at the record's steepest slope."""
    _, dbm, seed_name, length = next(entry for entry in RECORDS if entry[0] == record_name)
    record_time, record_values = record(dbm, seed_name, length)
    chosen = (record_time >= part[0] - STEP / 2) & (record_time < part[1] - STEP / 2)
    segment = record_values[chosen]
    slope = np.abs(np.diff(segment)).max() / STEP
    time, values = probe_points(lead, pattern, crossing, full_scale, slope)
    if place <= time[-1] or round(place / PERIOD) * PERIOD != place:
        raise ValueError(f"the record must start on a period boundary after the probes, not at {place:g} s")
    time = np.concatenate([time, place + np.arange(segment.size) * STEP])
    values = np.concatenate([values, segment])
    return time, values, slope


def write_probe(folder, name, lead, pattern, crossing, full_scale, record_name, part, place):
    time, values, slope = probed_record(lead, pattern, crossing, full_scale, record_name, part, place)
    comments = [
        written_by(name),
        f"quiet to {lead * 1e6:g} us, then one probe a period: {pattern} (P and N full scale {full_scale * 1e3:g} mV, "
        f"R and F ramps of {slope * 1e-6:.4g} mV/ns through zero {crossing * 1e9:g} ns into the period, the "
        f"record's steepest slope)",
        f"from {place * 1e6:g} us: {record_name} from {part[0] * 1e6:g} to {part[1] * 1e6:g} us",
    ]
    path = os.path.join(folder, name + ".sp")
    write_pwl(path, name, comments, time, values)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the IF records and converter staircases")
    parser.add_argument("folder", nargs="?", default=CASES)
    parser.add_argument("--only", action="append", metavar="NAME", help="write this case alone; can repeat")
    args = parser.parse_args(argv)

    cases = {entry[0]: (write_record, entry) for entry in RECORDS}
    cases.update({entry[0]: (write_stair, entry) for entry in STAIRS})
    cases.update({entry[0]: (write_probe, entry) for entry in PROBES})
    unknown = set(args.only or []) - set(cases)
    if unknown:
        parser.error(f"no case named {', '.join(sorted(unknown))}; cases are {', '.join(cases)}")

    os.makedirs(args.folder, exist_ok=True)
    for name in args.only or cases:
        write, entry = cases[name]
        path = write(args.folder, *entry)
        print(f"wrote {path} ({os.path.getsize(path) / 1e6:.2f} MB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
