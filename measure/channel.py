import argparse
import os
import sys

from .duty import mag_duty
from .waveforms import read_wrdata, run_folder, run_main, supply


def measure(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.channel", description="MAG duty of a channel run")
    parser.add_argument("--file", default="channel.txt", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--last", type=int, default=1000, help="samples counted, at the end of the run")
    parser.add_argument("--clock", default="ph1e", help="node whose fall is the sampling instant")
    parser.add_argument("--mag", default="mag", help="MAG output node")
    args = parser.parse_args(argv)

    vdd = supply()
    path = os.path.join(run_folder(), args.file)
    time, vectors = read_wrdata(path, [args.clock, args.mag])
    duty, count = mag_duty(time, vectors[args.clock], vectors[args.mag], vdd, args.last)
    return [("duty_pct", duty), ("duty_samples", count)]


if __name__ == "__main__":
    sys.exit(run_main(measure))
