import argparse
import os
import sys

import numpy as np

from .duty import decisions, mag_duty, sampling_instants
from .waveforms import WaveformError, read_wrdata, run_folder, run_main, supply


def check_length(time, instants, end):
    """Refuse a record that stops more than one clock period before the run's end."""
    if instants.size < 2:
        raise WaveformError(f"{instants.size} sampling instants, too few to find the clock period")
    period = float(np.median(np.diff(instants)))
    if time[-1] < end - period:
        raise WaveformError(f"record ends at {time[-1]:.6g} s, more than a period ({period:.3g} s) "
                            f"before the run's end at {end:.6g} s")


def start_duty(time, ph1e, mag, vdd, after, count):
    """MAG duty in percent over the first count samples taken at or after the time after."""
    if count < 1:
        raise WaveformError(f"sample count must be positive, not {count}")
    instants = sampling_instants(time, ph1e, vdd)
    first = int(np.searchsorted(instants, after))
    window = instants[first:first + count + 1]
    if window.size < count + 1:
        raise WaveformError(f"{max(window.size - 1, 0)} samples with a decision after {after:g} s, {count} needed")
    return 100.0 * np.count_nonzero(decisions(time, mag, window, vdd)) / count


def measure(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.channel", description="MAG duty of a channel run")
    parser.add_argument("--file", default="channel.txt", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--last", type=int, default=1000, help="samples counted, at the end of the run")
    parser.add_argument("--end", type=float, required=True, help="end time of the transient, in seconds")
    parser.add_argument("--first", type=int, help="samples counted for the starting duty")
    parser.add_argument("--after", type=float, default=0.0, help="first sampling instant of the starting duty")
    parser.add_argument("--clock", default="ph1e", help="node whose fall is the sampling instant")
    parser.add_argument("--mag", default="mag", help="MAG output node")
    parser.add_argument("--suffix", default="", help="added to every figure's name, one for each channel of a run")
    args = parser.parse_args(argv)

    vdd = supply()
    path = os.path.join(run_folder(), args.file)
    time, vectors = read_wrdata(path, [args.clock, args.mag])
    duty, count = mag_duty(time, vectors[args.clock], vectors[args.mag], vdd, args.last)
    check_length(time, sampling_instants(time, vectors[args.clock], vdd), args.end)
    figures = [("duty_pct", duty), ("duty_samples", count)]
    if args.first is not None:
        start = start_duty(time, vectors[args.clock], vectors[args.mag], vdd, args.after, args.first)
        figures.append(("start_duty_pct", start))
    return [(name + args.suffix, value) for name, value in figures]


if __name__ == "__main__":
    sys.exit(run_main(measure))
