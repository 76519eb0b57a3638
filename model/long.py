import argparse
import json
import os
import sys

import numpy as np

from tools.make_cases import emf_rms

from . import bench, loop
from .blocks import ModelError

# input steps: -20 dBm, then -10 dBm, then -20 dBm again
STEP_SAMPLES = (60000, 60000, 80000)
STEP_LEVELS = (-20, -10, -20)
COLD_LEVELS = (-20, -15, -10)


def recovery(duty, ends, start, stop):
    """Time from a step at sample start until every window that ends before stop lies within the band, or
    None when the windows never settle there."""
    chosen = (ends - loop.WINDOW >= start) & (ends <= stop)
    first = loop.first_settled(np.abs(duty[chosen] - loop.TARGET) <= loop.BAND)
    return None if first is None else (ends[chosen][first] - start) * loop.PERIOD


def run_corner(parameters):
    blocks = bench.blocks_from(parameters)
    vdd = parameters["vdd"]
    samples = sum(STEP_SAMPLES)
    unit = bench.records(1, samples)[:, 0]

    steps = np.concatenate([np.full(count, emf_rms(level)) for count, level in zip(STEP_SAMPLES, STEP_LEVELS)])
    emf = np.column_stack([unit * steps] + [unit * emf_rms(level) for level in COLD_LEVELS])
    start = [blocks[0].vreg_for(20 * np.log10(blocks[1].upper / 0.9 / emf_rms(-20)))] + [0.0] * len(COLD_LEVELS)
    noise = loop.noise_streams("loop-long-noise", samples, emf.shape[1], blocks[1].noise)
    mag, trace = loop.run(emf, *blocks, 0.0, start, noise, vdd)
    duty, ends = loop.window_duty(mag)

    edges = np.cumsum((0,) + STEP_SAMPLES)
    result = {"steps": [], "cold": []}
    for k in (1, 2):
        settled = recovery(duty[:, 0], ends, edges[k], edges[k + 1])
        late = (ends - loop.WINDOW >= edges[k] + 20000) & (ends <= edges[k + 1])
        result["steps"].append((STEP_LEVELS[k - 1], STEP_LEVELS[k], settled,
                                duty[late, 0].min(), duty[late, 0].max()))
    for column, level in enumerate(COLD_LEVELS, start=1):
        times = loop.settle_time(duty[:, column:column + 1], ends, samples)
        result["cold"].append((level, float(times[0]), float(trace[-1, column])))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.long",
                                     description="the loop model on long records, outside ci")
    parser.add_argument("--runs", default="build/signoff/digitizer/spec", help="signoff run folder of the benches")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    args = parser.parse_args(argv)

    print("| Corner | Case | Settles within | Window duty after 200 us (%) |")
    print("|---|---|---|---|")
    for corner in args.corners:
        path = os.path.join(args.runs, "loop_model", corner, "model.json")
        if not os.path.isfile(path):
            print(f"error: {path} is missing: run signoff run signoff/digitizer.toml first", file=sys.stderr)
            return 1
        with open(path) as handle:
            parameters = json.load(handle)
        try:
            result = run_corner(parameters)
        except ModelError as error:
            print(f"error: {corner}: {error}", file=sys.stderr)
            return 1
        for before, after, settled, low, high in result["steps"]:
            within = "never" if settled is None else f"{settled * 1e6:.0f} us"
            print(f"| {corner} | step from {before} to {after} dBm | {within} | {low:.1f} to {high:.1f} |")
        for level, settled, vreg in result["cold"]:
            print(f"| {corner} | from VREG = 0 V at {level} dBm | {settled * 1e6:.0f} us | VREG {vreg:.3f} V at "
                  f"the end |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
