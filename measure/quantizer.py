import argparse
import os
import sys

import numpy as np

from .duty import decisions, sampling_instants
from .waveforms import WaveformError, read_wrdata, run_folder, run_main, sample, supply

GUARD = 5e-3


def judge(x, threshold, sign, mag):
    """Compare SIGN and MAG with ideal four-level quantization of x against 0 and +/-threshold."""
    distance = np.abs(np.stack([x - threshold, x, x + threshold]))
    nearest = np.argmin(distance, axis=0)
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


def measure(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.quantizer",
                                     description="SIGN and MAG against ideal quantization of the VGA output")
    parser.add_argument("--file", default="quantizer.txt", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--samples", type=int, default=100, help="samples judged, the first after --start")
    parser.add_argument("--start", type=float, default=0.0, help="first sampling instant considered, in seconds")
    parser.add_argument("--level", type=float, default=0.5,
                        help="fraction of VDD at which the falling PH1E opens the reset switch")
    args = parser.parse_args(argv)
    if args.samples < 1:
        raise WaveformError(f"sample count must be positive, not {args.samples}")

    vdd = supply()
    path = os.path.join(run_folder(), args.file)
    nodes = ["ph1e", "outp", "outn", "rh", "rl", "sign", "mag"]
    time, v = read_wrdata(path, nodes)

    instants = sampling_instants(time, v["ph1e"], vdd, args.level)
    instants = instants[instants >= args.start]
    if instants.size < args.samples + 1:
        raise WaveformError(f"{max(instants.size - 1, 0)} samples with a decision after {args.start:g} s, "
                            f"{args.samples} needed")
    instants = instants[:args.samples + 1]

    taken = instants[:-1]
    x = sample(time, v["outp"], taken) - sample(time, v["outn"], taken)
    # the thresholds are the set +/-(rh - rl), so an exchanged ladder is judged, not refused
    threshold = np.abs(sample(time, v["rh"], taken) - sample(time, v["rl"], taken))
    if np.any(threshold <= 2 * GUARD):
        raise WaveformError(f"ladder span rh - rl of {threshold.min() * 1e3:.3g} mV is too small to judge")
    sign = decisions(time, v["sign"], instants, vdd)
    mag = decisions(time, v["mag"], instants, vdd)
    return list(judge(x, threshold, sign, mag).items())


if __name__ == "__main__":
    sys.exit(run_main(measure))
