import argparse
import json
import os
import sys

import numpy as np

from tools.make_cases import BAND, emf_rms

from . import bench, loop, stability
from .blocks import ModelError, Vga

# narrow IFs centred at 10 MHz, where the loop_model bench takes the VGA's gain at one frequency
CENTRE = 10e6
WIDTHS = (2e6, 4e6, 8e6, 16e6)
LEVEL_DBM = -15
THRESHOLD = 0.9
WINDOWS = 1000
LEAD = 20000
OFF_BAND = 8.0
SAMPLES = LEAD + (WINDOWS - 1) * loop.STRIDE + loop.WINDOW
# the offsets are applied at the start of this window's first block, after LEAD
STEP_WINDOW = WINDOWS // 2
STEP = LEAD + STEP_WINDOW * loop.STRIDE


def narrow_band(width, centre=CENTRE):
    return centre - width / 2, centre + width / 2


def cases():
    """Label, band and seed name of each IF: the flat band first, then the narrow bands."""
    rows = [("flat 2 to 40 MHz", BAND, "narrowband-flat")]
    for width in WIDTHS:
        rows.append((f"{width / 1e6:g} MHz at {CENTRE / 1e6:g} MHz", narrow_band(width),
                     f"narrowband-{width / 1e6:g}mhz"))
    return rows


def unit_records(samples=SAMPLES):
    return np.column_stack([bench.records(1, samples, band, name)[:, 0] for _, band, name in cases()])


def fixed_gain(unit, threshold=THRESHOLD):
    """MAG of unit-rms records at thresholds of exactly threshold x sigma."""
    return np.abs(unit) > threshold


def scatter(duty, target=loop.TARGET, band=loop.BAND):
    """Mean and rms scatter of window duties, in percent and points, and the share outside target +/- band."""
    duty = np.asarray(duty, float)
    return float(duty.mean()), float(duty.std()), float(np.mean(np.abs(duty - target) > band))


def lock_figures(duty, **rule):
    """Share of windows that end with LOCK high, and how many times LOCK falls."""
    lock = loop.lock_states(duty, **rule)
    return float(lock.mean()), int(np.count_nonzero(lock[:-1] & ~lock[1:]))


def first_fall(duty, after, **rule):
    """Index of the first window from `after` on at which LOCK falls, or None."""
    lock = loop.lock_states(duty, **rule)
    falls = np.nonzero(lock[after - 1:-1] & ~lock[after:])[0]
    return int(falls[0]) + after if falls.size else None


def offset_for(blocks, sigma_emf, rate, duty, bound=0.1):
    """Integrator offset that moves the loop's lock point to the given duty, by bisection on the lock point.

    A positive offset reads as a converter output above its null, as if MAG were high too seldom, so the loop
    settles at a higher duty."""
    low, high = -bound, bound
    for _ in range(50):
        middle = (low + high) / 2
        _, locked = stability.lock_point(*blocks, sigma_emf, middle, rate)
        low, high = (low, middle) if locked > duty else (middle, high)
    if not -bound < low < high < bound:
        raise ModelError(f"no offset within {bound * 1e3:g} mV puts the lock point at {100 * duty:.1f} %")
    return (low + high) / 2


def lock_vreg(blocks):
    return blocks[0].vreg_for(20 * np.log10(blocks[1].upper / THRESHOLD / emf_rms(LEVEL_DBM)))


def closed_loop(blocks, unit, offset, start, name, vdd):
    """MAG of the loop at LEVEL_DBM on unit-rms records, and VREG at the end."""
    noise = loop.noise_streams(name, unit.shape[0], unit.shape[1], blocks[1].noise)
    mag, trace = loop.run(unit * emf_rms(LEVEL_DBM), *blocks, np.asarray(offset, float), start, noise, vdd)
    return mag, trace[-1]


def run_loop(parameters, unit):
    """The loop on each record from its lock point, then twice more on the 2 MHz record with an offset applied at
    STEP that moves the lock point OFF_BAND points below and above the target. The flat record sees the VGA's band
    gain and the narrow ones its gain at 10 MHz.

    Returns the window duties after LEAD, one column a run, and the two offsets."""
    blocks = bench.blocks_from(parameters)
    vdd = parameters["vdd"]
    vga = parameters["vga"]
    narrow = (Vga(vga["vreg"], vga["gain_10mhz_db"], vdd),) + blocks[1:]

    rate = stability.toggle_rate(unit[:, 1], blocks[2].null(0.0))
    offsets = [offset_for(narrow, emf_rms(LEVEL_DBM), rate, (loop.TARGET + sign * OFF_BAND) / 100)
               for sign in (-1, 1)]

    flat, _ = closed_loop(blocks, unit[:, :1], 0.0, lock_vreg(blocks), "narrowband-noise-flat", vdd)
    narrowed, _ = closed_loop(narrow, unit[:, 1:], 0.0, lock_vreg(narrow), "narrowband-noise-narrow", vdd)

    # the second part starts from the first part's VREG, with the converter's load discharged
    stepped = unit[:, [1, 1]]
    before, vreg = closed_loop(narrow, stepped[:STEP], 0.0, lock_vreg(narrow), "narrowband-noise-before", vdd)
    after, _ = closed_loop(narrow, stepped[STEP:], offsets, vreg, "narrowband-noise-after", vdd)

    mag = np.concatenate([flat, narrowed, np.concatenate([before, after])], axis=1)
    return loop.window_duty(mag[LEAD:])[0], offsets


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.narrowband",
                                     description="window scatter and LOCK on narrowband IFs, on the loop model at "
                                                 "tt, outside ci")
    parser.add_argument("--runs", default="build/signoff/digitizer.sim.loop_model/spec",
                        help="signoff run folder of the loop_model bench")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    path = os.path.join(args.runs, "loop_model", args.corner, "model.json")
    if not os.path.isfile(path):
        print(f"error: {path} is missing: run signoff sim signoff/digitizer.toml loop_model --corner {args.corner} "
              f"first", file=sys.stderr)
        return 1
    with open(path) as handle:
        parameters = json.load(handle)

    unit = unit_records()
    fixed, ends = loop.window_duty(fixed_gain(unit[LEAD:]))
    try:
        closed, offsets = run_loop(parameters, unit)
    except ModelError as error:
        print(f"error: {args.corner}: {error}", file=sys.stderr)
        return 1

    labels = [label for label, _, _ in cases()]
    print(f"loop model, {path}, {LEVEL_DBM} dBm, {fixed.shape[0]} windows of each record after {LEAD} samples")
    print()
    print("| IF | Fixed gain: mean (%) | rms (points) | outside band | Loop: mean (%) | rms (points) | outside band |")
    print("|---|---|---|---|---|---|---|")
    for column, label in enumerate(labels):
        fixed_row = scatter(fixed[:, column])
        loop_row = scatter(closed[:, column])
        print(f"| {label} | {fixed_row[0]:.2f} | {fixed_row[1]:.2f} | {100 * fixed_row[2]:.1f} % "
              f"| {loop_row[0]:.2f} | {loop_row[1]:.2f} | {100 * loop_row[2]:.1f} % |")

    print()
    print("| Case | Mean (%) | Narrow rule: LOCK high | falls | Hold rule: LOCK high | falls |")
    print("|---|---|---|---|---|---|")
    runs = [(f"loop, {label}", closed[:, column]) for column, label in enumerate(labels)]
    runs += [(f"fixed gain, {label}", fixed[:, column]) for column, label in enumerate(labels)]
    for label, duty in runs:
        narrow_high, narrow_falls = lock_figures(duty, hold=loop.BAND, release=1)
        hold_high, hold_falls = lock_figures(duty)
        print(f"| {label} | {duty.mean():.2f} | {100 * narrow_high:.1f} % | {narrow_falls} "
              f"| {100 * hold_high:.1f} % | {hold_falls} |")

    print()
    print(f"| Offset step on the loop, {labels[1]} | Mean before (%) | Mean after (%) | Narrow rule: LOCK falls "
          f"after | Hold rule: LOCK falls after |")
    print("|---|---|---|---|---|")
    for k, offset in enumerate(offsets):
        duty = closed[:, len(labels) + k]
        times = []
        for rule in ({"hold": loop.BAND, "release": 1}, {}):
            window = first_fall(duty, STEP_WINDOW - 3, **rule)
            times.append("never" if window is None else
                         f"{(LEAD + ends[window] - STEP) * loop.PERIOD * 1e6:.1f} us")
        print(f"| {offset * 1e3:+.1f} mV at window {STEP_WINDOW} | {duty[:STEP_WINDOW - 3].mean():.2f} "
              f"| {duty[STEP_WINDOW:].mean():.2f} | {times[0]} | {times[1]} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
