import argparse
import os
import sys

import numpy as np

from .duty import decisions, sampling_instants
from .waveforms import WaveformError, crossings, read_wrdata, run_folder, run_main, sample, supply

GUARD = 5e-3
MIN_JUDGED = 80
MIN_OUTER = 10

# full-scale probes must read beyond this, and ramp probes cross within this of the aperture's estimate
FULL_SCALE_MIN = 0.12
RAMP_REACH = 1.5e-9

# the first estimate of the aperture is sought this far either side of PH1E's fall, in these steps
APERTURE_SPAN = 3e-9
APERTURE_STEP = 10e-12

# the comparators resolve within 1.5 ns of STROBE at every corner
DECISION_WINDOW = 1.5e-9

# the held value is read as STROBE starts to rise, before the latch kicks back into the sampled node
HOLD_LEVEL = 0.1

PROBE_KINDS = "PNRF"

# slopes of x are taken over the 0.2 ns before the aperture, clear of the sampler's kick after it
SLOPE_STEP = 0.2e-9


def nearest_threshold(x, threshold):
    """Index of the threshold nearest each x: 0 for +threshold, 1 for zero, 2 for -threshold."""
    return np.argmin(np.abs(np.stack([x - threshold, x, x + threshold])), axis=0)


def largest_errors(sampled, ideal, threshold):
    """Largest sampled-value error over all samples and over those nearest each threshold."""
    error = np.abs(np.asarray(sampled) - np.asarray(ideal))
    nearest = nearest_threshold(np.asarray(ideal), threshold)
    worst = {"sample_error_mv": error.max() * 1e3}
    for index, name in enumerate(("pos", "zero", "neg")):
        chosen = error[nearest == index]
        worst[f"sample_error_{name}_mv"] = chosen.max() * 1e3 if chosen.size else 0.0
    return worst


def judge(x, threshold, sign, mag):
    """Compare SIGN and MAG with ideal four-level quantization of x against 0 and +/-threshold."""
    distance = np.abs(np.stack([x - threshold, x, x + threshold]))
    nearest = nearest_threshold(x, threshold)
    judged = distance.min(axis=0) > GUARD
    ideal_sign = x > 0
    ideal_mag = np.abs(x) > threshold
    wrong = judged & ((sign != ideal_sign) | (mag != ideal_mag))
    return {
        "errors": int(np.count_nonzero(wrong)),
        "judged": int(np.count_nonzero(judged)),
        "judged_pos": int(np.count_nonzero(judged & (nearest == 0))),
        "judged_zero": int(np.count_nonzero(judged & (nearest == 1))),
        "judged_neg": int(np.count_nonzero(judged & (nearest == 2))),
    }


def check_counts(counts):
    """Refuse a run that judges too few samples, in all or near either outer threshold."""
    if counts["judged"] < MIN_JUDGED:
        raise WaveformError(f"{counts['judged']} samples judged, at least {MIN_JUDGED} needed")
    for key, name in (("judged_pos", "+"), ("judged_neg", "-")):
        if counts[key] < MIN_OUTER:
            raise WaveformError(f"{counts[key]} samples judged near the {name} threshold, "
                                f"at least {MIN_OUTER} needed")


def following(instants, events):
    """The first event after each instant, which must come before the next instant."""
    events = np.asarray(events, dtype=float)
    index = np.searchsorted(events, instants, side="right")
    if np.any(index >= events.size):
        raise WaveformError(f"no STROBE rise after the sampling instant at {instants[index >= events.size][0]:g} s")
    found = events[index]
    if np.any(found[:-1] >= instants[1:]):
        late = int(np.nonzero(found[:-1] >= instants[1:])[0][0])
        raise WaveformError(f"no STROBE rise between the sampling instants at {instants[late]:g} "
                            f"and {instants[late + 1]:g} s")
    return found


def parse_probes(text):
    """START:PATTERN, one letter a period: P and N full scale, R and F ramps rising and falling through zero."""
    start, colon, pattern = text.partition(":")
    try:
        start = float(start)
    except ValueError:
        raise WaveformError(f"probe start is not a number: {text!r}") from None
    if not colon or not pattern or set(pattern) - set(PROBE_KINDS):
        raise WaveformError(f"probes must be START:PATTERN of the letters {PROBE_KINDS}, not {text!r}")
    return start, pattern


def sampler_gain(x, held):
    """Fit held = -gain x + offset over the full-scale probes, which need both signs."""
    x, held = np.asarray(x, dtype=float), np.asarray(held, dtype=float)
    if not (np.any(x > 0) and np.any(x < 0)):
        raise WaveformError("full-scale probes of both signs are needed to find the sampler's gain")
    slope, offset = np.polyfit(x, held, 1)
    gain = -slope
    if not 0.2 < gain < 1.5:
        raise WaveformError(f"sampler gain of {gain:.3g} from the full-scale probes is not believable")
    return gain, offset


def probe_instant(time, x, instant, value, direction, delay=0.0):
    """Where the ramp x passes through value, nearest the aperture's estimate instant + delay.

    The sampler's own kick lands on x just after the instant, so a ramp can pass the value again there.
    """
    near = instant + delay
    window = (time > near - RAMP_REACH) & (time < near + RAMP_REACH)
    found = crossings(time[window], x[window], value, direction)
    if found.size == 0:
        raise WaveformError(f"the {direction} ramp at {instant:g} s never passes {value * 1e3:.3g} mV "
                            f"within {RAMP_REACH * 1e9:g} ns of {delay * 1e9:.3g} ns from the instant")
    return found[np.argmin(np.abs(found - near))]


def first_delay(time, x, instants, held):
    """The delay at which held = -gain x + offset fits every probe best, where the ramp search starts.

    At PH1E's fall itself the full-scale probes still carry the recovery from the previous kick, which
    biases a gain fitted there; the ramps make the fit's residual sharply least at the aperture.
    """
    delays = np.arange(-APERTURE_SPAN, APERTURE_SPAN + APERTURE_STEP / 2, APERTURE_STEP)
    residual = []
    for delay in delays:
        values = sample(time, x, instants + delay)
        fit = np.stack([values, np.ones_like(values)], axis=1)
        coefficients = np.linalg.lstsq(fit, held, rcond=None)[0]
        residual.append(float(np.sum((held - fit @ coefficients) ** 2)))
    best = int(np.argmin(residual))
    if best in (0, delays.size - 1):
        raise WaveformError(f"the probes fit best at the edge of the aperture search, "
                            f"{delays[best] * 1e9:.3g} ns from PH1E's fall")
    return float(delays[best])


def aperture(time, x, instants, held, pattern, passes=3):
    """Aperture delay from PH1E's fall, the sampler's gain and offset, and the ramps' slope, from the probes."""
    kinds = np.array(list(pattern))
    value = sample(time, x, instants)
    for kind, sign in (("P", 1), ("N", -1)):
        wrong = (kinds == kind) & ~(sign * value > FULL_SCALE_MIN)
        if np.any(wrong):
            at = instants[np.nonzero(wrong)[0][0]]
            raise WaveformError(f"full-scale probe {kind} at {at:g} s reads {sample(time, x, [at])[0] * 1e3:.3g} mV")
    full = np.isin(kinds, ["P", "N"])

    # the gain is refitted at the found aperture, because the sampler's own kick lands on x just after it
    delay = first_delay(time, x, instants, held)
    for _ in range(passes):
        gain, offset = sampler_gain(sample(time, x, instants[full] + delay), held[full])

        # each direction is averaged over probes after either sign, so the previous decision cancels
        delays, slopes = {}, []
        for kind, direction in (("R", "rising"), ("F", "falling")):
            found = []
            for before in ("P", "N"):
                chosen = [i for i in range(1, len(kinds)) if kinds[i] == kind and kinds[i - 1] == before]
                if not chosen:
                    raise WaveformError(f"the probes hold no {kind} ramp after a full-scale {before}")
                crossed = [probe_instant(time, x, instants[i], (offset - held[i]) / gain, direction, delay)
                           for i in chosen]
                found.append(np.mean(np.array(crossed) - instants[chosen]))
                step = 0.1e-9
                slopes += list(np.abs(sample(time, x, np.add(crossed, step)) - sample(time, x, np.subtract(crossed, step)))
                               / (2 * step))
            delays[direction] = np.mean(found)
        delay = (delays["rising"] + delays["falling"]) / 2
    return delay, delays, gain, offset, float(np.mean(slopes))


def droop(time, span, instants, strobes, window=DECISION_WINDOW):
    """Largest departure of the ladder span from its value at the sample, during each decision."""
    settled = sample(time, span, instants)
    worst = 0.0
    for start, level in zip(strobes, settled):
        inside = (time > start) & (time < start + window)
        values = np.concatenate([sample(time, span, [start, start + window]), span[inside]])
        worst = max(worst, np.abs(values - level).max())
    return worst


def measure(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.quantizer",
                                     description="SIGN and MAG against ideal quantization of the VGA output")
    parser.add_argument("--file", default="quantizer.txt", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--samples", type=int, default=100, help="samples judged, the first after --start")
    parser.add_argument("--start", type=float, required=True, help="first sampling instant judged, in seconds")
    parser.add_argument("--probes", required=True,
                        help="START:PATTERN, the aperture probes from the first sampling instant after START")
    args = parser.parse_args(argv)
    if args.samples < 1:
        raise WaveformError(f"sample count must be positive, not {args.samples}")
    probe_start, pattern = parse_probes(args.probes)

    vdd = supply()
    path = os.path.join(run_folder(), args.file)
    nodes = ["ph1e", "strobe", "outp", "outn", "rh", "rl", "xp", "xn", "sign", "mag"]
    time, v = read_wrdata(path, nodes)
    x = v["outp"] - v["outn"]
    span = v["rh"] - v["rl"]
    held_wave = v["xp"] - v["xn"]

    # sampling instants, PH1E through half VDD, and the held value before each decision
    instants = sampling_instants(time, v["ph1e"], vdd)
    strobes = crossings(time, v["strobe"], vdd / 2, "rising")
    holds = crossings(time, v["strobe"], HOLD_LEVEL * vdd, "rising")

    probes = instants[instants >= probe_start][:len(pattern)]
    if probes.size < len(pattern):
        raise WaveformError(f"{probes.size} sampling instants after {probe_start:g} s, {len(pattern)} probes needed")
    if args.start <= probes[-1]:
        raise WaveformError(f"judged samples start at {args.start:g} s, inside the probes")
    held = sample(time, held_wave, following(probes, holds))
    delay, delays, gain, offset, slope = aperture(time, x, probes, held, pattern)

    instants = instants[instants >= args.start]
    if instants.size < args.samples + 1:
        raise WaveformError(f"{max(instants.size - 1, 0)} samples with a decision after {args.start:g} s, "
                            f"{args.samples} needed")
    instants = instants[:args.samples + 1]
    taken = instants[:-1] + delay
    ideal = sample(time, x, taken)

    # thresholds are the taps' values at the sample, so an exchanged ladder is judged, not refused
    threshold = np.abs(sample(time, span, taken))
    if np.any(threshold <= 2 * GUARD):
        raise WaveformError(f"ladder span rh - rl of {threshold.min() * 1e3:.3g} mV is too small to judge")
    sampled = (offset - sample(time, held_wave, following(instants[:-1], holds))) / gain
    sign = decisions(time, v["sign"], instants, vdd)
    mag = decisions(time, v["mag"], instants, vdd)
    counts = judge(ideal, threshold, sign, mag)
    check_counts(counts)

    figures = {
        "aperture_ns": delay * 1e9,
        "aperture_rising_ns": delays["rising"] * 1e9,
        "aperture_falling_ns": delays["falling"] * 1e9,
        "sampler_gain": gain,
        "probe_slope_mv_ns": slope * 1e-6,
        "span_mv": float(np.mean(threshold)) * 1e3,
        "droop_mv": droop(time, span, taken, following(instants[:-1], strobes)) * 1e3,
        "if_slope_mv_ns": float(np.abs(ideal - sample(time, x, taken - SLOPE_STEP)).max()) / SLOPE_STEP * 1e-6,
    }
    figures.update(largest_errors(sampled, ideal, threshold))
    figures.update(counts)
    return list(figures.items())


if __name__ == "__main__":
    sys.exit(run_main(measure))
