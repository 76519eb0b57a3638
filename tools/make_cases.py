#!/usr/bin/env python3
"""Write the project's own test inputs into tests/cases/ as ngspice include files."""
import argparse
import os
import statistics
import sys
import zlib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import loop  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

STEP = 1e-9
BAND = (2e6, 40e6)
LOAD = 50.0
PERIOD = 10e-9
EDGE = 100e-12

RECORDS = [
    ("if_m15dbm_a", -15, "record-a", 40e-6),
    ("if_m15dbm_b", -15, "record-b", 40e-6),
    ("if_m20dbm_c", -20, "record-c", 2e-6),
    ("if_m10dbm_d", -10, "record-d", 2e-6),
    ("if_m20dbm_e", -20, "record-e", 16e-6),
    ("if_m17dbm_f", -17, "record-f", 16e-6),
    ("if_m13dbm_g", -13, "record-g", 16e-6),
    ("if_m10dbm_h", -10, "record-h", 16e-6),
]

# flip-flop inputs change during PH2, where the comparators' latches settle
CHANGE = 8.5e-9

# converter load time constant in samples, about 260 ns at tt
LOAD_SAMPLES = 26.0
MOST_BEFORE = 8

# name, lead-in samples, windows of (label, pattern length, MAG high, MAG toggles, direct jumps, repeats, seed name
# or the label of the window whose levels it regroups)
# toggles and jumps follow a flat 2 to 40 MHz IF sampled at 100 MS/s at each duty: 0.43 and 0.03 a sample at 32 %,
# 0.47 and 0.05 at 40 %
# window c holds window b's levels in two runs, so the two differ in toggles alone
# the first pattern of windows a and b is a lead-in, as their start still depends on the corner's time constant
# and, for window a, on the outputs' common mode
PATTERNS = [
    ("conv_patterns", 2, [
        ("a", 25, 8, 10, 1, 4, "converter-pattern-a"),
        ("b", 25, 10, 12, 2, 4, "converter-pattern-b"),
        ("c", 25, 10, 4, 2, 3, "b"),
    ]),
]

# name, quiet lead-in, probe pattern, zero crossing in the period, full scale, record, its part and where it goes
PROBES = [
    ("quantizer_probe", 0.2e-6, "NPRPNRNPFPNF", 4.4e-9, 90e-3, "if_m20dbm_c", (0.4e-6, 1.47e-6), 0.33e-6),
]
RAMP_HALF = 3e-9

# name, lead-in samples, victim levels (each held for a block), block length, aggressor levels, inside and full-scale
# aggressor levels, victim distance from each threshold
# victim levels are multiples of the ladder span that the bench measures during the Z blocks, plus or minus the
# distance: P+ lies beyond the upper threshold and P- short of it, Z+ and Z- either side of zero, N+ short of the
# lower threshold and N- beyond it. In each block the aggressors step together between inside and full scale at
# every sample, and the middle one of the three judged samples takes each aggressor level in turn, with
# neighbours of the other magnitude and both signs
ARRAY = [
    ("array_samples", 8, ["Z+", "Z-", "P+", "P-", "N+", "N-"], 4, ["I+", "F+", "I-", "F-"], 45e-3, 0.2, 6e-3),
]

# array inputs change this far into the period, while the clock is low and after the sample
ARRAY_CHANGE = 7e-9
ARRAY_EDGE = 0.2e-9

BLOCK = 1024

# name, seed names of the MAG placement and of SIGN, MAG-high samples in each 1,024-sample block, then samples with
# MAG low after the last block, so that the last window ends inside the stream
# window j covers blocks j to j + 3, and the windows of monitor_windows hit these cases
#   count 1404, one below the band                      1, 5, 10, 20
#   count 1405, the lower edge                          2, 11, 15, 19
#   count 1609, the upper edge                          7, 16, 18, 29
#   count 1610, one above the band                      4, 9, 30
#   count 1302, one below the hold band                 12
#   count 1303, the hold band's lower edge              8, 13, 22
#   count 1712, the hold band's upper edge              6, 14, 32
#   count 1713, one above the hold band                 17
#   lock acquired                                       3, 16, 19, 25, 45
#   lock held in the band                               7, 11, 29, 46, 47
#   lock held outside the band, within the hold band    4, 5, 6, 8, 9, 10, 20, 21, 22, 26, 27, 28, 30, 31, 32
#   lock held at the third window in a row outside      6, 10, 22, 28, 32
#   lock lost below and above the hold band             12, 17
#   lock lost at the fourth window in a row outside     23 (below the band), 33 (above it)
#   in band after a window out, no lock                 2, 15, 18, 24, 44
#   within the hold band without lock, no lock          13, 14
#   full window (4096) and empty window                 37, 41
MONITOR = [
    ("monitor_windows", "monitor-mag", "monitor-sign", [
        98, 95, 613, 394, 302, 96, 708, 504, 96, 404, 605, 198, 403, 198, 606, 95, 404, 607, 299, 299, 508, 503,
        95, 298, 454, 456, 172, 418, 504, 606, 122, 388, 493, 607, 172, 440, 431, 1024, 1024, 1024, 1024, 0, 0, 0,
        0, 95, 929, 388, 95, 98, 922,
    ], 64),
]

# the reset test's own stream, in band from the first window, so lock rises at its second
MONITOR_RESET = [
    ("monitor_reset", "monitor-reset-mag", "monitor-reset-sign", [377, 377, 376, 377, 380, 370], 64),
]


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


def level_counts(levels):
    """MAG-high samples, MAG toggles and direct jumps between the outer comparators of a cyclic pattern."""
    levels = np.asarray(levels)
    following = np.roll(levels, -1)
    high = levels != 0
    toggles = int(np.count_nonzero(high != (following != 0)))
    jumps = int(np.count_nonzero(np.abs(levels - following) == 2))
    return int(np.count_nonzero(high)), toggles, jumps


def side_toggles(levels):
    """MAG toggles made by the upper comparator (between 0 and +1) and by the lower one (between 0 and -1)."""
    levels = np.asarray(levels)
    pair = levels + np.roll(levels, -1)
    inner = (levels == 0) | (np.roll(levels, -1) == 0)
    return int(np.count_nonzero(inner & (pair == 1))), int(np.count_nonzero(inner & (pair == -1)))


def draw_pattern(length, high, toggles, jumps, seed_name):
    """First cyclic run of a flat-band Gaussian IF, sampled once a period, with exactly the counts asked for and as
    many upper as lower comparator toggles.

    The thresholds sit at the Gaussian quantile of the duty, so the pattern keeps the IF's own sample statistics.
    """
    if toggles % 2 or (toggles // 2 - jumps) % 2 or toggles > 2 * min(high, length - high):
        raise ValueError(f"a cyclic {length}-sample pattern cannot hold {high} high with {toggles} toggles shared "
                         f"equally by the outer comparators and {jumps} jumps")
    duty = high / length
    threshold = statistics.NormalDist().inv_cdf(1 - duty / 2)
    rng = np.random.default_rng(seed(seed_name))
    samples = round(PERIOD / STEP)
    for _ in range(100):
        values = band_limited(samples * 4096, STEP, BAND, rng)[::samples]
        values /= np.std(values)
        levels = np.where(values > threshold, 1, np.where(values < -threshold, -1, 0))
        for start in range(levels.size - length):
            part = levels[start:start + length]
            upper, lower = side_toggles(part)
            if level_counts(part) == (high, toggles, jumps) and upper == lower:
                return part
    raise ValueError(f"no {length}-sample pattern with {high} high, {toggles} toggles shared equally by the outer "
                     f"comparators and {jumps} jumps in the records of seed name {seed_name}")


def regroup(levels):
    """The same levels in two MAG-high runs, one leaving +1 for -1 and one the reverse, so four toggles shared
    equally by the outer comparators and two direct jumps."""
    upper = int(np.count_nonzero(levels == 1))
    lower = int(np.count_nonzero(levels == -1))
    inner = int(np.count_nonzero(levels == 0))
    if min(upper, lower, inner) < 2:
        raise ValueError(f"cannot regroup {upper} upper, {lower} lower and {inner} inner levels into two runs")
    first = [1] * (upper - upper // 2) + [-1] * (lower - lower // 2)
    second = [-1] * (lower // 2) + [1] * (upper // 2)
    return np.array(first + [0] * (inner - inner // 2) + second + [0] * (inner // 2))


def settled_states(pattern, samples=LOAD_SAMPLES):
    """Load state at the start of each sample once a repeating pattern has settled, on a first-order model
    scaled from 0 (MAG always low) to 1 (always high)."""
    decay = np.exp(-1 / samples)
    drive = (np.asarray(pattern) != 0).astype(float)
    state = 0.0
    for high in drive:
        state = high + (state - high) * decay
    states = [state / (1 - decay ** drive.size)]
    for high in drive[:-1]:
        states.append(high + (states[-1] - high) * decay)
    return np.array(states)


def pattern_schedule(lead, windows):
    """Sample levels of the whole run (+1 upper, 0 inner, -1 lower) and each window's first sample and counts.

    Each pattern is rotated, and MAG-high samples put before it, so that the load starts each window near the state
    that the window's own settling would reach at that point of its pattern. The run starts from an initial
    condition at the first window's settled mean.
    """
    decay = np.exp(-1 / LOAD_SAMPLES)
    drawn, levels, spans, state = {}, [], [], None
    for label, length, high, toggles, jumps, repeats, source in windows:
        if source in drawn:
            pattern = regroup(drawn[source])
        else:
            pattern = draw_pattern(length, high, toggles, jumps, source)
        if level_counts(pattern) != (high, toggles, jumps) or len(set(side_toggles(pattern))) != 1:
            raise ValueError(f"window {label} counts {level_counts(pattern)} with {side_toggles(pattern)} upper and "
                             f"lower toggles, not {(high, toggles, jumps)} shared equally")
        drawn[label] = pattern
        states = settled_states(pattern)

        if state is None:
            # the lead-in continues the pattern, so its start must sit at the settled mean
            rotation = int(np.argmin(np.abs(np.roll(states, lead) - high / length)))
            before = 0
            levels.extend(np.roll(pattern, -rotation)[length - lead:])
        else:
            moved = 1 + (state - 1) * decay ** np.arange(MOST_BEFORE + 1)
            error = np.abs(moved[:, None] - states[None, :])
            before, rotation = (int(index) for index in np.unravel_index(np.argmin(error), error.shape))
        levels.extend([1] * before)
        spans.append((label, len(levels), length, repeats, high, toggles, jumps))
        levels.extend(np.tile(np.roll(pattern, -rotation), repeats))
        state = states[rotation]

    # one more sample, so that the last window ends on a clock edge inside the run
    levels.append(levels[-1])
    return np.array(levels), spans


def flop_inputs(levels):
    """Logic levels of a, ab, b, bb for each sample: a above +90 mV, b above -90 mV, ab and bb their complements."""
    upper = levels == 1
    above_lower = levels != -1
    return {"a": upper, "ab": ~upper, "b": above_lower, "bb": ~above_lower}


def held_pwl(values, change, edge):
    """Corner times and values of a level held for each sample: sample k from change into period k - 1 to change
    into period k, with edges of the given length."""
    time, points = [0.0], [values[0]]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            at = (k - 1) * PERIOD + change
            time += [at, at + edge]
            points += [values[k - 1], values[k]]
    time.append(len(values) * PERIOD)
    points.append(values[-1])
    return np.array(time), np.array(points)


def digital_pwl(bits):
    """Corner times and logic values (0 or 1) of a pattern that changes CHANGE into each period."""
    return held_pwl([int(bit) for bit in bits], CHANGE, EDGE)


def write_sources(path, name, comments, sources):
    """An include of one subcircuit with a PWL source to ground on each port, from (time, text) corners."""
    lines = [f"* {line}" for line in comments]
    lines.append(f".subckt {name} {' '.join(sources)}")
    for node, corners in sources.items():
        lines.append(f"v{node} {node} 0 pwl(")
        lines += [f"+ {nanoseconds(t)} {text}" for t, text in corners]
        lines.append("+ )")
    lines.append(f".ends {name}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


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


def write_patterns(folder, name, lead, windows):
    levels, spans = pattern_schedule(lead, windows)
    comments = [
        written_by(name),
        f"inputs a, ab, b, bb of the converter's retiming flip-flops, one sample a {PERIOD * 1e9:g} ns period, "
        f"changing {CHANGE * 1e9:g} ns into the period with {EDGE * 1e12:g} ps edges, levels 0 and vdd",
        "the upper and lower comparators make equally many MAG toggles in every pattern",
    ]
    for label, first, length, repeats, high, toggles, jumps in spans:
        comments.append(f"window {label}: samples {first} to {first + length * repeats}, pattern {length}, "
                        f"high {high}, toggles {toggles}, jumps {jumps}")
    comments.append("levels " + "".join("+0-"[1 - level] for level in levels))

    sources = {}
    for node, bits in flop_inputs(levels).items():
        time, values = digital_pwl(bits)
        sources[node] = [(t, "{vdd}" if v else "0") for t, v in zip(time, values)]
    path = os.path.join(folder, name + ".sp")
    write_sources(path, name, comments, sources)
    return path


def array_schedule(lead, victim, block, cycle):
    """Victim and aggressor tokens, one a sample. The lead-in holds the victim at Z+ with the aggressors stepping
    through the cycle. Each victim level is then held for a block: a first sample after the victim's change, and
    judged samples whose middle one takes the cycle's levels in turn between two of the other magnitude, + then -."""
    levels = ["Z+"] * lead + [level for level in victim for _ in range(block)]
    aggressors = [cycle[k % len(cycle)] for k in range(lead)]
    for index in range(len(victim)):
        middle = cycle[index % len(cycle)]
        other = "F" if middle[0] == "I" else "I"
        flipped = middle[0] + ("-" if middle[1] == "+" else "+")
        judged = [other + "+"] + [middle, other + "-"] * ((block - 2) // 2)
        aggressors += [flipped] + judged[:block - 1]
    return levels, aggressors


def span_sample(levels):
    """The first sample whose victim level rests on the span, before which the bench measures it."""
    return next(index for index, token in enumerate(levels) if token[0] != "Z")


def victim_value(token, span, distance):
    """Victim differential input for a span: the threshold's multiple of it, moved by the distance."""
    factor = {"P": 1, "Z": 0, "N": -1}[token[0]]
    return factor * span + (distance if token[1] == "+" else -distance)


def aggressor_value(token, inside, full):
    return (inside if token[0] == "I" else full) * (1 if token[1] == "+" else -1)


def write_array(folder, name, lead, victim, block, cycle, inside, full, distance):
    levels, aggressors = array_schedule(lead, victim, block, cycle)
    comments = [
        written_by(name),
        f"victim input factor x span + offset, aggressor input in volts, one sample a {PERIOD * 1e9:g} ns period, "
        f"sample k held from {ARRAY_CHANGE * 1e9:g} ns into period k - 1 with {ARRAY_EDGE * 1e12:g} ps edges",
        f"lead {lead}, block {block}, inside {inside * 1e3:g} mV, full scale {full * 1e3:g} mV, "
        f"distance {distance * 1e3:g} mV",
        f"span set before sample {span_sample(levels)}",
        "victim " + " ".join(levels),
        "aggressors " + " ".join(aggressors),
    ]
    levels_by_node = {
        "factor": [victim_value(token, 1.0, 0.0) for token in levels],
        "offset": [victim_value(token, 0.0, distance) for token in levels],
        "aggressor": [aggressor_value(token, inside, full) for token in aggressors],
    }
    sources = {}
    for node, values in levels_by_node.items():
        time, points = held_pwl(values, ARRAY_CHANGE, ARRAY_EDGE)
        sources[node] = [(t, number(v)) for t, v in zip(time, points)]
    path = os.path.join(folder, name + ".sp")
    write_sources(path, name, comments, sources)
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


def read_patterns(path):
    """Comment lines and, for each source, corner times and values (vdd read as 1) of a file from write_patterns."""
    comments, sources, node = [], {}, None
    with open(path) as handle:
        for line in handle:
            if line.startswith("*"):
                comments.append(line[1:].strip())
            elif line.startswith("v"):
                node = line.split()[1]
                sources[node] = ([], [])
            elif line.startswith("+ ") and line.strip() != "+ )":
                t, v = line[2:].split()
                sources[node][0].append(float(t.removesuffix("n")) * 1e-9)
                sources[node][1].append(1 if v == "{vdd}" else float(v))
    return comments, {node: (np.array(t), np.array(v)) for node, (t, v) in sources.items()}


def monitor_stream(mag_seed, sign_seed, blocks, tail):
    """SIGN and MAG of each sample: each block's MAG-high samples placed by a generator seeded by the CRC-32 of
    mag_seed, then tail samples with MAG low; SIGN from its own generator."""
    rng = np.random.default_rng(seed(mag_seed))
    mag = np.zeros(len(blocks) * BLOCK + tail, dtype=int)
    for index, high in enumerate(blocks):
        if not 0 <= high <= BLOCK:
            raise ValueError(f"block {index} cannot hold {high} of {BLOCK} samples high")
        mag[index * BLOCK + rng.choice(BLOCK, high, replace=False)] = 1
    sign = np.random.default_rng(seed(sign_seed)).integers(0, 2, mag.size)
    return sign, mag


def monitor_windows(mag):
    """End, MAG count, in-band flag and lock of each window, from the loop model's window counter and lock rule."""
    duty, ends = loop.window_duty(mag)
    counts = np.rint(duty * loop.WINDOW / 100).astype(int)
    in_band = np.abs(duty - loop.TARGET) <= loop.BAND
    lock = loop.lock_states(duty)
    return ends, counts, in_band.astype(int), lock.astype(int)


def write_stream(path, comments, sign, mag):
    lines = [f"// {line}" for line in comments]
    lines += [f"{2 * s + m:x}" for s, m in zip(sign, mag)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def stream_comments(name, mag_seed, sign_seed, blocks, tail):
    return [
        written_by(name),
        "SIGN and MAG of the AGC monitor, one sample a line as the hex digit {SIGN, MAG}, sample 0 on the inputs at "
        "the first rising clock edge with rst low",
        f"MAG high in each {BLOCK}-sample block: {' '.join(str(high) for high in blocks)}, then {tail} samples with "
        f"MAG low, seed names {mag_seed} (MAG placement) and {sign_seed} (SIGN)",
    ]


def write_monitor(folder, name, mag_seed, sign_seed, blocks, tail):
    sign, mag = monitor_stream(mag_seed, sign_seed, blocks, tail)
    ends, counts, in_band, lock = monitor_windows(mag)
    if ends[-1] >= mag.size:
        raise ValueError(f"the window ending at sample {ends[-1]} needs a sample after it in the stream")
    stream = os.path.join(folder, name + ".hex")
    write_stream(stream, stream_comments(name, mag_seed, sign_seed, blocks, tail), sign, mag)

    lines = [
        f"// {written_by(name)}",
        f"// windows of {name}.hex from model.loop.window_duty and model.loop.lock_states, in band at "
        f"{loop.TARGET:g} +/- {loop.BAND:g} % duty, locked when this window and the one before it are in band, "
        f"then held within {loop.TARGET:g} +/- {loop.HOLD:g} % until {loop.RELEASE} windows in a row lie outside "
        f"the band",
        "// the stream's length, then end (the sample on the inputs at the edge that sets valid), count, in_band and "
        "lock of each window",
        f"samples {mag.size}",
    ]
    lines += [f"{end} {count} {inside} {locked}" for end, count, inside, locked in zip(ends, counts, in_band, lock)]
    expected = os.path.join(folder, name + "_expected.txt")
    with open(expected, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return [stream, expected]


def write_monitor_reset(folder, name, mag_seed, sign_seed, blocks, tail):
    sign, mag = monitor_stream(mag_seed, sign_seed, blocks, tail)
    path = os.path.join(folder, name + ".hex")
    write_stream(path, stream_comments(name, mag_seed, sign_seed, blocks, tail), sign, mag)
    return path


def read_stream(path):
    """Comment lines, SIGN and MAG of a stream written by write_stream."""
    comments, values = [], []
    with open(path) as handle:
        for line in handle:
            if line.startswith("//"):
                comments.append(line[2:].strip())
            else:
                values.append(int(line, 16))
    values = np.array(values)
    return comments, values >> 1, values & 1


def read_expected(path):
    """Comment lines, stream length and the (end, count, in_band, lock) rows of an expected file."""
    comments, samples, rows = [], None, []
    with open(path) as handle:
        for line in handle:
            if line.startswith("//"):
                comments.append(line[2:].strip())
            elif line.startswith("samples "):
                samples = int(line.split()[1])
            else:
                rows.append([int(field) for field in line.split()])
    return comments, samples, np.array(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the IF records, converter patterns, quantizer probes and "
                                                 "monitor streams")
    parser.add_argument("folder", nargs="?", default=CASES)
    parser.add_argument("--only", action="append", metavar="NAME", help="write this case alone; can repeat")
    args = parser.parse_args(argv)

    cases = {entry[0]: (write_record, entry) for entry in RECORDS}
    cases.update({entry[0]: (write_patterns, entry) for entry in PATTERNS})
    cases.update({entry[0]: (write_probe, entry) for entry in PROBES})
    cases.update({entry[0]: (write_array, entry) for entry in ARRAY})
    cases.update({entry[0]: (write_monitor, entry) for entry in MONITOR})
    cases.update({entry[0]: (write_monitor_reset, entry) for entry in MONITOR_RESET})
    unknown = set(args.only or []) - set(cases)
    if unknown:
        parser.error(f"no case named {', '.join(sorted(unknown))}; cases are {', '.join(cases)}")

    os.makedirs(args.folder, exist_ok=True)
    for name in args.only or cases:
        write, entry = cases[name]
        paths = write(args.folder, *entry)
        for path in paths if isinstance(paths, list) else [paths]:
            print(f"wrote {path} ({os.path.getsize(path) / 1e6:.2f} MB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
