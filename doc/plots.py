# Generates the datasheet's plots in doc/ from the run folders of one whole sign-off run, the trajectories of
# make loop-check and the drawn core: make plots (after make layout, signoff run and make loop-check)
import argparse
import glob
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.waveforms import WaveformError, read_wrdata  # noqa: E402
from model import bench, loop, spice  # noqa: E402
from tools.make_cases import emf_rms  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
SIZE = (6.4, 3.6)
DPI = 100

# drawn layers only; implants, wells and markers would hide the devices
SHOWN = ["65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"]


class PlotError(Exception):
    pass


def read_figures(path, wanted):
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        try:
            return spice.figures(handle.read(), path, wanted)
        except spice.SimulationError as error:
            raise PlotError(str(error)) from None


def parameters(runs, corner):
    path = os.path.join(runs, "loop_model", corner, "model.json")
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        return json.load(handle)


def finish(figure, axes, path, title, run):
    axes.set_title(f"{title}\n{run}", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def band(axes):
    axes.axhspan(loop.TARGET - loop.BAND, loop.TARGET + loop.BAND, color="0.9", zorder=0)
    axes.axhline(loop.TARGET, color="0.5", linewidth=0.8)


def duty_from_rails(runs, path, run):
    values = parameters(runs, "tt")
    blocks = bench.blocks_from(values)
    vdd = values["vdd"]
    unit = bench.records(1)[:, 0]
    cases = [(rail, level) for rail in (0.0, vdd) for level in bench.LEVELS_DBM]
    emf = np.column_stack([unit * emf_rms(level) for _, level in cases])
    noise = loop.noise_streams("plot-comparator-noise", emf.shape[0], emf.shape[1], blocks[1].noise)
    mag, _ = loop.run(emf, *blocks, 0.0, [rail for rail, _ in cases], noise, vdd)
    duty, ends = loop.window_duty(mag)

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    band(axes)
    for column, (rail, level) in enumerate(cases):
        name = "0 V" if rail == 0.0 else "VDD"
        axes.plot(ends * loop.PERIOD * 1e6, duty[:, column], label=f"VREG from {name}, {level} dBm")
    axes.set_xlabel("end of window (us)")
    axes.set_ylabel("MAG duty, 4,096-sample window (%)")
    axes.set_xlim(0, 200)
    axes.set_ylim(0, 100)
    axes.legend(fontsize=7, loc="upper right")
    finish(figure, axes, path, "Loop model at tt, nominal integrator offset, from each rail", run)


def loop_check(folder, path, run):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        csv = os.path.join(folder, f"{corner}.csv")
        if not os.path.isfile(csv):
            raise PlotError(f"{csv} is missing: run make loop-check first")
        data = np.loadtxt(csv, delimiter=",", skiprows=1)
        axes.plot(data[:, 0] * 1e6, data[:, 2], color=COLOURS[corner], label=f"{corner}, transistors")
        axes.plot(data[:, 0] * 1e6, data[:, 1], color=COLOURS[corner], linestyle="--", label=f"{corner}, model")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VREG (V)")
    axes.legend(fontsize=7, ncol=3, loc="lower right")
    finish(figure, axes, path, "Closed loop at -15 dBm from the channel bench's preset", run)


def vga_gain(runs, path, run):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        table = parameters(runs, corner)["vga"]
        axes.plot(table["vreg"], table["gain_db"], color=COLOURS[corner], label=corner)
    axes.set_xlabel("VREG (V)")
    axes.set_ylabel("band gain from the source EMF (dB)")
    axes.legend(fontsize=8)
    finish(figure, axes, path, "VGA gain over 2 to 40 MHz against VREG, schematic, core as load", run)


def converter_null(runs, path, run):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    duty = np.linspace(30, 44, 2)
    for corner in CORNERS:
        figures = read_figures(os.path.join(runs, "converter", corner, "post.log"),
                               ["null_pct", "duty_a_pct", "diff_a_mv", "duty_b_pct", "diff_b_mv"])
        states = parameters(runs, corner)["converter"]
        points = [(figures[f"duty_{name}_pct"], figures[f"diff_{name}_mv"]) for name in ("a", "b")]
        slope = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
        colour = COLOURS[corner]
        axes.plot(duty, points[0][1] + slope * (duty - points[0][0]), color=colour,
                  label=f"{corner}, bench, null {figures['null_pct']:.2f} %")
        axes.plot([p[0] for p in points], [p[1] for p in points], "o", color=colour)
        static = 1e3 * (states["low_v"] + (states["high_v"] - states["low_v"]) * duty / 100)
        axes.plot(duty, static, color=colour, linestyle=":", label=f"{corner}, DC states")
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.axvline(100 * 7 / 19, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlabel("MAG duty (%)")
    axes.set_ylabel("VCP - VCN (mV)")
    axes.legend(fontsize=7, ncol=2)
    finish(figure, axes, path, "Converter output through the null, extracted layout", run)


def comparator_offsets(runs, path, run):
    folders = sorted(glob.glob(os.path.join(runs, "comparator_offset", "tt_sample_*")),
                     key=lambda name: int(name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"no mismatch samples under {os.path.join(runs, 'comparator_offset')}")
    names = (("offset_pos_mv", "+90 mV"), ("offset_zero_mv", "sign"), ("offset_neg_mv", "-90 mV"))
    values = {name: [] for name, _ in names}
    for folder in folders:
        figures = read_figures(os.path.join(folder, "run.log"), [name for name, _ in names])
        for name, _ in names:
            values[name].append(figures[name])

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for position, (name, label) in enumerate(names):
        data = np.array(values[name])
        spread = np.linspace(-0.15, 0.15, data.size)
        axes.plot(position + spread, data, "o", markersize=4,
                  label=f"{label}: sigma {np.std(data, ddof=1):.2f} mV")
    axes.set_xticks(range(len(names)), [label for _, label in names])
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_ylabel("trip point from threshold (mV)")
    axes.legend(fontsize=8)
    finish(figure, axes, path, f"Comparator offsets, {len(folders)} mismatch samples at tt, extracted layout", run)


def array_loop(folder, path, run):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for slice_index, level in enumerate((-20, -17, -13, -10)):
        try:
            time, vectors = read_wrdata(os.path.join(folder, f"array_loop_{slice_index}.txt"), [f"vreg{slice_index}"])
        except WaveformError as error:
            raise PlotError(f"{error}: run make array-loop first") from None
        axes.plot(time * 1e6, vectors[f"vreg{slice_index}"], label=f"slice {slice_index}, {level} dBm")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VREG (V)")
    axes.legend(fontsize=7, loc="lower right")
    finish(figure, axes, path, "Array closed loop at tt, four slices on the shared ladder", run)


def layout(gds, path):
    import klayout.lay as lay

    if not os.path.isfile(gds):
        raise PlotError(f"{gds} is missing: run make layout first")
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(colours)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(path, 1200, 880)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py", description="the datasheet's plots")
    parser.add_argument("--runs", default=os.path.join(ROOT, "build/signoff/digitizer/spec"),
                        help="spec folder of a whole signoff run of signoff/digitizer.toml")
    parser.add_argument("--run", required=True, help="the run's name, printed under each title")
    parser.add_argument("--loop-check", default=os.path.join(ROOT, "build/loop_check"))
    parser.add_argument("--gds", default=os.path.join(ROOT, "build/gds/core.gds"))
    parser.add_argument("--array-loop", default=os.path.join(ROOT, "build/signoff/array_loop.sim.array_loop/spec/"
                                                                   "array_loop/tt"))
    parser.add_argument("--array-run", help="the array loop run's name, printed under its title")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)

    try:
        duty_from_rails(args.runs, os.path.join(args.out, "duty_from_rails.png"), args.run)
        loop_check(args.loop_check, os.path.join(args.out, "loop_check.png"), args.run)
        vga_gain(args.runs, os.path.join(args.out, "vga_gain.png"), args.run)
        converter_null(args.runs, os.path.join(args.out, "converter_null.png"), args.run)
        comparator_offsets(args.runs, os.path.join(args.out, "comparator_offsets.png"), args.run)
        layout(args.gds, os.path.join(args.out, "core_layout.png"))
        array_loop(args.array_loop, os.path.join(args.out, "array_loop.png"), args.array_run or args.run)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
