import argparse
import os
import sys

import numpy as np
from scipy.stats import norm

from measure.waveforms import WaveformError

from . import bench, spice

SIGMA = 0.1
THRESHOLD = 0.09
SAMPLES = 2 ** 22
AGGRESSORS = 3
CORNERS = ("tt", "ss_cold", "ff_hot")


def correlation(a, b):
    a = a - a.mean()
    b = b - b.mean()
    return float(np.sum(a * b) / np.sqrt(np.sum(a * a) * np.sum(b * b)))


def spurious_correlation(shift, sigma=SIGMA, threshold=THRESHOLD, samples=SAMPLES):
    """Correlation of a victim's MAG with one aggressor's MAG on independent inputs, when the victim's outer
    thresholds +/-(rh - rl) move by shift while that aggressor's MAG is high.

    Both records are the same with and without the shift, so their own chance correlation drops out of the
    difference."""
    victim, aggressor = sigma * bench.records(2, samples, name="crosstalk").T
    aggressor_mag = np.abs(aggressor) > threshold
    moved = np.abs(victim) > threshold + shift * aggressor_mag
    still = np.abs(victim) > threshold
    return correlation(moved, aggressor_mag) - correlation(still, aggressor_mag)


def first_order(shift, sigma=SIGMA, threshold=THRESHOLD):
    """The same correlation to first order: the victim's MAG probability moves by 2 phi(T / sigma) shift / sigma."""
    return -2 * norm.pdf(threshold / sigma) * shift / sigma


def corner_shift(folder, corner):
    """The array bench's span crosstalk at a corner, with the three aggressors stepping together, in volts."""
    log = os.path.join(folder, "array_decisions", corner, "post.log")
    if not os.path.isfile(log):
        raise WaveformError(f"{log} is missing: run signoff run signoff/array.toml first")
    with open(log) as handle:
        found = spice.figures(handle.read(), log, ["crosstalk_span_mv"])
    return found["crosstalk_span_mv"] * 1e-3


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.crosstalk",
                                     description="spurious MAG correlation between two array channels")
    parser.add_argument("--runs", default="build/signoff/array/spec", help="spec folder of a signoff run of the array")
    args = parser.parse_args(argv)
    try:
        shifts = {corner: corner_shift(args.runs, corner) for corner in CORNERS}
    except (WaveformError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"per mV of rh - rl: {100 * spurious_correlation(1e-3):.3f} % "
          f"(first order {100 * first_order(1e-3):.3f} %), {SAMPLES} samples at {SIGMA * 1e3:g} mV rms")
    for corner, shift in shifts.items():
        # the bench steps three aggressors together, so one aggressor moves the victim's span by a third of it
        one = shift / AGGRESSORS
        print(f"{corner}: span crosstalk {shift * 1e3:.3f} mV from three aggressors, {one * 1e3:.4f} mV from one, "
              f"spurious MAG correlation {spurious_correlation(one):.2e} (first order {first_order(one):.2e})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
