import argparse
import os
import re

import numpy as np

from .duty import decisions, sampling_instants
from .quantizer import DECISION_WINDOW, droop, following
from .waveforms import WaveformError, crossings, read_wrdata, run_folder, run_main, sample, supply

CHANNELS = 4
VICTIM = 3

VICTIM_LEVELS = {"P+": (1, 1), "P-": (0, 1), "Z+": (0, 1), "Z-": (0, 0), "N+": (0, 0), "N-": (1, 0)}
AGGRESSOR_LEVELS = {"I+": (0, 1), "F+": (1, 1), "I-": (0, 0), "F-": (1, 0)}
FACTORS = {"P": 1, "Z": 0, "N": -1}

LAYOUT = re.compile(r"lead (\d+), block (\d+), inside ([\d.]+) mV, full scale ([\d.]+) mV, distance ([\d.]+) mV$")
SPAN_SET = re.compile(r"span set before sample (\d+)$")

# points of each decision window at which the victim's taps are compared across aggressor levels
WINDOW_POINTS = 31

# a span this small means the victim's levels were never set from the taps
MIN_SPAN = 0.03


def read_case(path):
    """Lead-in, block length, distance, the sample before which the span is set, and the victim and aggressor levels
    of each sample of an array case written by tools/make_cases.py."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: array case not found")
    layout, span_set, victim, aggressors = None, None, None, None
    with open(path) as handle:
        for line in handle:
            if not line.startswith("*"):
                continue
            text = line[1:].strip()
            if text.startswith("lead "):
                found = LAYOUT.match(text)
                if not found:
                    raise WaveformError(f"{path}: unreadable layout line: {text[:80]!r}")
                layout = found.groups()
            elif text.startswith("span set "):
                found = SPAN_SET.match(text)
                if not found:
                    raise WaveformError(f"{path}: unreadable span line: {text[:80]!r}")
                span_set = int(found.group(1))
            elif text.startswith("victim "):
                victim = text.split()[1:]
            elif text.startswith("aggressors "):
                aggressors = text.split()[1:]
    if layout is None or span_set is None or victim is None or aggressors is None:
        raise WaveformError(f"{path}: the lead, span, victim or aggressors line is missing")
    unknown = sorted(set(victim) - set(VICTIM_LEVELS)) + sorted(set(aggressors) - set(AGGRESSOR_LEVELS))
    if unknown:
        raise WaveformError(f"{path}: unknown levels {' '.join(unknown)}")
    if len(victim) != len(aggressors):
        raise WaveformError(f"{path}: {len(victim)} victim samples against {len(aggressors)} aggressor samples")
    lead, block = int(layout[0]), int(layout[1])
    if block < 4 or lead < 1 or (len(victim) - lead) % block or len(victim) <= lead:
        raise WaveformError(f"{path}: {len(victim)} samples are not a lead-in of {lead} and whole blocks of {block}")
    if not 0 < span_set < len(victim) or any(token[0] != "Z" for token in victim[:span_set]) or \
            victim[span_set][0] == "Z":
        raise WaveformError(f"{path}: sample {span_set} is not the first whose level rests on the span")
    return lead, block, float(layout[4]) * 1e-3, span_set, victim, aggressors


def expected(victim, aggressors):
    """MAG and SIGN of each channel for each sample, channels 0 to 2 aggressors and the last the victim."""
    mag = np.empty((CHANNELS, len(victim)), dtype=bool)
    sign = np.empty_like(mag)
    for channel in range(CHANNELS):
        levels = [VICTIM_LEVELS[token] for token in victim] if channel == VICTIM else \
            [AGGRESSOR_LEVELS[token] for token in aggressors]
        mag[channel], sign[channel] = np.array(levels, dtype=bool).T
    return mag, sign


def window_values(time, values, strobes, points=WINDOW_POINTS, window=DECISION_WINDOW):
    """Values over the decision window after each strobe, one row a strobe, on a common grid."""
    grid = np.linspace(0.0, window, points)
    return np.array([sample(time, values, start + grid) for start in strobes])


def crosstalk(rows, lead, block):
    """Largest change of a tap as the aggressors step, at any point of the decision window: each judged sample
    against the mean of its two neighbours at the same victim level, which leaves out the victim's own slow
    settling from its previous level. Each block's first sample, which follows the previous level, is left out."""
    worst = 0.0
    for start in range(lead, rows.shape[0], block):
        judged = rows[start + 1:start + block]
        change = judged[1:-1] - (judged[:-2] + judged[2:]) / 2
        worst = max(worst, float(np.abs(change).max()))
    return worst


def victim_distance(victim, span_set, distance, thresholds):
    """Smallest distance of a victim sample from the threshold it was placed at, against the span at its decision."""
    nearest = []
    for token, threshold in zip(victim, thresholds):
        factor = FACTORS[token[0]]
        value = factor * span_set + (distance if token[1] == "+" else -distance)
        nearest.append(abs(abs(value) - threshold) if factor else abs(value))
    return min(nearest)


def measure(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.array",
                                     description="decisions, ladder droop and crosstalk of the four-channel array")
    parser.add_argument("--file", default="array_decisions.txt", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--case", required=True, help="the array case written by tools/make_cases.py")
    args = parser.parse_args(argv)
    lead, block, distance, span_sample, victim, aggressors = read_case(args.case)

    vdd = supply()
    taps = [f"rh{channel}" for channel in range(CHANNELS)] + [f"rl{channel}" for channel in range(CHANNELS)]
    outputs = [f"{name}{channel}" for channel in range(CHANNELS) for name in ("sign", "mag")]
    nodes = [f"ph1e_{VICTIM}", f"strobe_{VICTIM}", f"rm{VICTIM}", "span"] + taps + outputs
    time, v = read_wrdata(os.path.join(run_folder(), args.file), nodes)

    count = len(victim)
    instants = sampling_instants(time, v[f"ph1e_{VICTIM}"], vdd)
    if instants.size < count + 1:
        raise WaveformError(f"{instants.size} sampling instants, {count + 1} needed for {count} decisions")
    instants = instants[:count + 1]
    strobes = following(instants[:-1], crossings(time, v[f"strobe_{VICTIM}"], vdd / 2, "rising"))

    # decisions
    want_mag, want_sign = expected(victim, aggressors)
    errors = 0
    for channel in range(CHANNELS):
        errors += int(np.count_nonzero(decisions(time, v[f"mag{channel}"], instants, vdd) != want_mag[channel]))
        errors += int(np.count_nonzero(decisions(time, v[f"sign{channel}"], instants, vdd) != want_sign[channel]))

    # droop of every branch's span over the samples after the lead-in
    judged = slice(lead, count)
    spans = [v[f"rh{channel}"] - v[f"rl{channel}"] for channel in range(CHANNELS)]
    droops = [droop(time, span, instants[:-1][judged], strobes[judged]) for span in spans]

    # the victim's taps across aggressor levels, and its samples' distance from the thresholds it met
    victim_span = spans[VICTIM]
    span_set = float(v["span"][-1])
    if span_set < MIN_SPAN:
        raise WaveformError(f"victim span set to {span_set * 1e3:.3g} mV, the lead-in did not measure it")
    # the deck sets the span during the sample before the first level that rests on it
    before, after = sample(time, v["span"], instants[[span_sample - 2, span_sample - 1]])
    if before != 0.0 or after != span_set:
        raise WaveformError(f"victim span not set between samples {span_sample - 2} and {span_sample - 1}")
    span_rows = window_values(time, victim_span, strobes)
    rm_rows = window_values(time, v[f"rm{VICTIM}"], strobes)
    crosstalk_span = crosstalk(span_rows, lead, block)
    crosstalk_rm = crosstalk(rm_rows, lead, block)
    thresholds = sample(time, victim_span, strobes[judged])

    figures = [
        ("errors", errors),
        ("judged", CHANNELS * 2 * count),
        ("droop_mv", max(droops) * 1e3),
    ]
    figures += [(f"droop_{channel}_mv", value * 1e3) for channel, value in enumerate(droops)]
    figures += [
        ("crosstalk_mv", max(crosstalk_span, crosstalk_rm) * 1e3),
        ("crosstalk_span_mv", crosstalk_span * 1e3),
        ("crosstalk_rm_mv", crosstalk_rm * 1e3),
        ("victim_distance_mv", victim_distance(victim[judged], span_set, distance, thresholds) * 1e3),
    ]
    return figures


if __name__ == "__main__":
    raise SystemExit(run_main(measure))
