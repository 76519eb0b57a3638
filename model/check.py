import argparse
import json
import os
import re
import sys

import numpy as np

from measure.duty import decisions, sampling_instants
from measure.waveforms import WaveformError, read_wrdata
from tools.make_cases import read_pwl

from . import bench, loop
from .blocks import ModelError

DUTY_LIMIT = 1.0
VREG_LIMIT = 20e-3
LAST = 1000
PRESET = re.compile(r"^vreg_preset = (\S+)$", re.MULTILINE)


def read_preset(run_log):
    with open(run_log) as handle:
        text = handle.read()
    found = PRESET.search(text)
    if not found:
        raise WaveformError(f"{run_log}: no vreg_preset line")
    return float(found.group(1))


def compare(model_folder, channel_folder, record):
    """The model on the channel bench's own record and start against that bench's transistor run."""
    model_file = os.path.join(model_folder, "model.json")
    channel_file = os.path.join(channel_folder, "channel.txt")
    for path in (model_file, channel_file, os.path.join(channel_folder, "run.log")):
        if not os.path.isfile(path):
            raise WaveformError(f"{path} is missing: run signoff run signoff/digitizer.toml first")
    with open(model_file) as handle:
        parameters = json.load(handle)
    blocks = bench.blocks_from(parameters)
    vdd = parameters["vdd"]
    preset = read_preset(os.path.join(channel_folder, "run.log"))

    time, vectors = read_wrdata(channel_file, ["ph1e", "mag", "vreg"])
    instants = sampling_instants(time, vectors["ph1e"], vdd)
    transistor_mag = decisions(time, vectors["mag"], instants, vdd)
    record_time, emf, _ = read_pwl(record)
    if instants[-2] > record_time[-1]:
        raise WaveformError(f"{record}: ends at {record_time[-1]:g} s, before the run's last sample")

    # the vga's phase at 10 MHz, as a delay, moves the emf that each sample sees
    vga = parameters["vga"]
    delay = -np.interp(preset, vga["vreg"], np.unwrap(np.radians(vga["phase_10mhz_deg"]))) / (2 * np.pi * 10e6)
    samples = np.interp(instants[:-1] - delay, record_time, emf)[:, None]
    noise = loop.noise_streams("loop-check-noise", samples.shape[0], 1, blocks[1].noise)
    mag, trace = loop.run(samples, *blocks, 0.0, preset, noise, vdd)

    if transistor_mag.size < LAST:
        raise WaveformError(f"{transistor_mag.size} transistor samples, {LAST} needed")
    model_duty = 100 * np.mean(mag[-LAST:, 0])
    transistor_duty = 100 * np.mean(transistor_mag[-LAST:])
    model_vreg = float(trace[-1, 0])
    transistor_vreg = float(np.interp(instants[-2], time, vectors["vreg"]))
    trajectory = np.column_stack([instants[:-1], trace[:, 0], np.interp(instants[:-1], time, vectors["vreg"])])
    return {"preset": preset, "model_duty": model_duty, "transistor_duty": transistor_duty,
            "model_vreg": model_vreg, "transistor_vreg": transistor_vreg, "trajectory": trajectory}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.check",
                                     description="the loop model against the closed-loop transistor runs")
    parser.add_argument("--runs", default="build/signoff/digitizer/spec", help="signoff run folder of the benches")
    parser.add_argument("--record", default="tests/cases/if_m15dbm_a.sp", help="the channel bench's IF record")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--out", default="build/loop_check", help="folder for the VREG trajectories")
    args = parser.parse_args(argv)

    os.makedirs(args.out, exist_ok=True)
    misses = []
    print("| Corner | VREG preset (V) | MAG duty, model (%) | MAG duty, transistors (%) | VREG end, model (V) "
          "| VREG end, transistors (V) | Agreement |")
    print("|---|---|---|---|---|---|---|")
    for corner in args.corners:
        try:
            result = compare(os.path.join(args.runs, "loop_model", corner),
                             os.path.join(args.runs, "channel", corner), args.record)
        except (WaveformError, ModelError) as error:
            print(f"error: {corner}: {error}", file=sys.stderr)
            return 1
        np.savetxt(os.path.join(args.out, f"{corner}.csv"), result["trajectory"], delimiter=",",
                   header="time_s,vreg_model_v,vreg_transistors_v", comments="")
        duty_gap = abs(result["model_duty"] - result["transistor_duty"])
        vreg_gap = abs(result["model_vreg"] - result["transistor_vreg"])
        verdict = "within" if duty_gap <= DUTY_LIMIT and vreg_gap <= VREG_LIMIT else "miss"
        if verdict == "miss":
            misses.append(corner)
        print(f"| {corner} | {result['preset']:.4f} | {result['model_duty']:.1f} | {result['transistor_duty']:.1f} "
              f"| {result['model_vreg']:.4f} | {result['transistor_vreg']:.4f} | {verdict} "
              f"({duty_gap:.2f} points, {vreg_gap * 1e3:.1f} mV) |")
    if misses:
        print(f"loop check: the model misses the transistors at {', '.join(misses)} (limits {DUTY_LIMIT:g} point "
              f"and {VREG_LIMIT * 1e3:g} mV)")
        return 1
    print("loop check: the model agrees with the transistors at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
