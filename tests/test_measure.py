import importlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

VDD = 1.62
PERIOD = 10e-9
EDGE = 100e-12
CLOCK_FALL = 4.6e-9
CLOCK_RISE = 9.45e-9
OUTPUT_CHANGE = 10.25e-9
INPUT_CHANGE = 7.5e-9
FIGURE = re.compile(r"^\s*\w+\s*=\s*\S+", re.MULTILINE)


def steps(start, changes, levels):
    """Breakpoints of a waveform that starts at start and ramps to each level, centred on its change time."""
    time, values = [0.0], [start]
    for change, level in zip(changes, levels):
        time += [change - EDGE / 2, change + EDGE / 2]
        values += [values[-1], level]
    return np.array(time), np.array(values)


def channel_waves(decisions, inputs=None, sign=None):
    """PH1E, the retimed outputs and the input, on one non-uniform grid, for decisions made once a period."""
    count = len(decisions)
    end = (count + 1.5) * PERIOD
    clock_changes = np.sort(np.concatenate((np.arange(count + 1) * PERIOD + CLOCK_FALL,
                                            np.arange(count + 1) * PERIOD + CLOCK_RISE)))
    waves = {"ph1e": steps(VDD, clock_changes, np.resize([0.0, VDD], clock_changes.size))}
    output_changes = np.arange(count) * PERIOD + OUTPUT_CHANGE
    waves["mag"] = steps(0.0, output_changes, VDD * np.asarray(decisions, dtype=float))
    if sign is not None:
        waves["sign"] = steps(0.0, output_changes, VDD * np.asarray(sign, dtype=float))
    if inputs is not None:
        changes = np.arange(count) * PERIOD + INPUT_CHANGE
        level = steps(inputs[0], changes, list(inputs[1:]) + [0.0])
        waves["outp"] = (level[0], 0.9 + level[1] / 2)
        waves["outn"] = (level[0], 0.9 - level[1] / 2)
        waves["rh"] = (np.array([0.0]), np.array([0.945]))
        waves["rl"] = (np.array([0.0]), np.array([0.855]))

    # the breakpoints plus random instants, as the simulator's own grid
    grid = [np.linspace(0, end, 20 * count)]
    grid += [np.clip(wave[0], 0, end) for wave in waves.values()]
    grid.append(np.random.default_rng(1).uniform(0, end, 10 * count))
    time = np.unique(np.concatenate(grid))
    return time, {name: np.interp(time, *wave) for name, wave in waves.items()}


def write_wrdata(path, time, vectors):
    names = ["time"] + [f"v(xdut.{name})" for name in vectors]
    rows = np.column_stack([time] + list(vectors.values()))
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + " \n")
        for row in rows:
            handle.write(" " + "  ".join(f"{value:.8e}" for value in row) + " \n")


def run(module, folder, *args, vdd=VDD):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    done = subprocess.run([sys.executable, "-m", f"measure.{module}", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    return done, {name: float(value) for name, value in figures.items()}


def measured(monkeypatch, module, folder, *args):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return dict(importlib.import_module(f"measure.{module}").measure(list(args)))


def assert_fails(done, message):
    assert done.returncode != 0
    assert not FIGURE.search(done.stdout) and not FIGURE.search(done.stderr)
    assert re.search(message, done.stderr)


# channel duty

@pytest.mark.parametrize("early, late, expected", [(0.6, 0.3, 30.0), (0.3, 0.6, 60.0)])
def test_duty_counts_the_last_samples(tmp_path, monkeypatch, early, late, expected):
    decisions = [1] * int(early * 40) + [0] * int((1 - early) * 40)
    decisions += [1] * int(late * 40) + [0] * int((1 - late) * 40)
    time, waves = channel_waves(decisions)
    write_wrdata(tmp_path / "channel.txt", time, {"ph1e": waves["ph1e"], "mag": waves["mag"]})
    figures = measured(monkeypatch, "channel", tmp_path, "--last", "40", "--end", str(time[-1]))
    assert figures == {"duty_pct": pytest.approx(expected), "duty_samples": 40}


def test_duty_reads_the_decision_one_instant_later(tmp_path, monkeypatch):
    time, waves = channel_waves([0] * 30 + [1] * 10)
    write_wrdata(tmp_path / "powerup.txt", time, waves)
    figures = measured(monkeypatch, "channel", tmp_path, "--file", "powerup.txt", "--last", "10",
                       "--end", str(time[-1]))
    assert figures["duty_pct"] == pytest.approx(100.0)


def test_duty_needs_enough_samples(tmp_path):
    time, waves = channel_waves([1, 0] * 20)
    write_wrdata(tmp_path / "channel.txt", time, waves)
    assert_fails(run("channel", tmp_path, "--end", str(time[-1]))[0], "1000 needed")


# converter

def converter_file(folder, windows, gain=5e-3, null=36.8, pattern=20):
    """MAG in patterns of the given outer counts, with the differential output linear in the window's duty."""
    decisions, difference = [], []
    for periods, outer in windows:
        decisions += ([1] * outer + [0] * (pattern - outer)) * (periods // pattern)
        difference.append(gain * (100 * outer / pattern - null))
    time, waves = channel_waves(decisions)
    edges = np.cumsum([0] + [periods for periods, _ in windows]) * PERIOD + OUTPUT_CHANGE

    # ripple with a whole number of cycles in every window averages to zero
    ripple = 0.02 * np.sin(2 * np.pi * time / (pattern * PERIOD))
    level = np.interp(time, *steps(difference[0], edges[1:-1], difference[1:]))
    waves["vcp"] = 1.45 + level / 2 + ripple
    waves["vcn"] = 1.45 - level / 2
    write_wrdata(folder / "converter.txt", time, waves)
    return [f"{start:.9e}:{end:.9e}" for start, end in zip(edges[:-1], edges[1:])]


@pytest.mark.parametrize("outer_a, outer_b", [(7, 8), (8, 7), (6, 9)])
@pytest.mark.parametrize("gain", [5e-3, -5e-3])
def test_converter_null_between_two_duties(tmp_path, monkeypatch, outer_a, outer_b, gain):
    windows = converter_file(tmp_path, [(100, outer_a), (100, outer_b)], gain=gain)
    figures = measured(monkeypatch, "converter", tmp_path, "--window", windows[0], "--window", windows[1])
    assert figures["null_pct"] == pytest.approx(36.8, abs=1e-3)
    assert figures["duty_a_pct"] == pytest.approx(5 * outer_a, abs=1e-3)
    assert figures["duty_b_pct"] == pytest.approx(5 * outer_b, abs=1e-3)
    assert figures["diff_a_mv"] == pytest.approx(gain * 1e3 * (5 * outer_a - 36.8), abs=1e-3)
    assert figures["null_bracketed"] == 1


def test_converter_windows_in_either_order(tmp_path, monkeypatch):
    windows = converter_file(tmp_path, [(100, 7), (100, 8)], null=37.4)
    figures = measured(monkeypatch, "converter", tmp_path, "--window", windows[1], "--window", windows[0])
    assert figures["null_pct"] == pytest.approx(37.4, abs=1e-3)
    assert figures["duty_a_pct"] == pytest.approx(40.0, abs=1e-3)


def test_converter_refuses_equal_duties(tmp_path):
    windows = converter_file(tmp_path, [(100, 7), (100, 7)])
    assert_fails(run("converter", tmp_path, "--window", windows[0], "--window", windows[1])[0], "the same duty")


@pytest.mark.parametrize("outer, null", [((8, 9), 36.8), ((3, 4), 63.2), ((4, 3), 63.2)])
def test_converter_extrapolates_an_unbracketed_null(tmp_path, monkeypatch, outer, null):
    windows = converter_file(tmp_path, [(100, outer[0]), (100, outer[1])], null=null)
    figures = measured(monkeypatch, "converter", tmp_path, "--window", windows[0], "--window", windows[1])
    # extrapolating eight times the windows' spread magnifies the ripple's residue
    assert figures["null_pct"] == pytest.approx(null, abs=0.01)
    assert figures["null_bracketed"] == 0


def test_converter_window_outside_the_run_fails(tmp_path):
    windows = converter_file(tmp_path, [(100, 7), (100, 8)])
    assert_fails(run("converter", tmp_path, "--window", windows[0], "--window", "1e-6:9e-6")[0], "outside")


# missing, truncated and garbled files

@pytest.fixture(scope="module")
def valid_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("valid")
    converter_file(folder, [(100, 7), (100, 8)])
    time, waves = channel_waves([1, 0, 0] * 40)
    write_wrdata(folder / "channel.txt", time, waves)
    return folder


def valid_file(valid_folder, folder, module):
    shutil.copy(valid_folder / MODULES[module][0], folder)


MODULES = {
    "channel": ("channel.txt", ["--last", "100", "--end", "1.215e-06"]),
    "converter": ("converter.txt", ["--window", "0.5e-6:1e-6", "--window", "1.5e-6:2e-6"]),
}


def damage(path, how):
    lines = path.read_text().splitlines(keepends=True)
    if how == "missing":
        path.unlink()
    elif how == "cut last line":
        path.write_text("".join(lines)[:-20])
    elif how == "half the rows":
        path.write_text("".join(lines[:len(lines) // 2]))
    elif how == "non-numeric field":
        lines[50] = lines[50].replace("e", "x", 1)
        path.write_text("".join(lines))
    elif how == "wrong column count":
        lines[50] = lines[50].rsplit(None, 1)[0] + "\n"
        path.write_text("".join(lines))
    elif how == "vector missing":
        lines[0] = lines[0].replace("v(xdut.mag)", "v(xdut.nothing)")
        path.write_text("".join(lines))
    elif how == "time not increasing":
        lines[50], lines[51] = lines[51], lines[50]
        path.write_text("".join(lines))
    elif how == "header only":
        path.write_text(lines[0])


@pytest.mark.parametrize("module", MODULES)
def test_valid_files_pass(tmp_path, valid_folder, module):
    valid_file(valid_folder, tmp_path, module)
    done, figures = run(module, tmp_path, *MODULES[module][1])
    assert done.returncode == 0, done.stderr
    assert figures


@pytest.mark.parametrize("how, message", [
    ("missing", "not found"),
    ("cut last line", "cut"),
    ("half the rows", "needed|outside the run"),
    ("non-numeric field", "garbled"),
    ("wrong column count", "garbled"),
    ("vector missing", "missing"),
    ("time not increasing", "does not increase"),
    ("header only", "no data rows"),
])
@pytest.mark.parametrize("module", MODULES)
def test_damaged_file_fails_without_figures(tmp_path, valid_folder, module, how, message):
    valid_file(valid_folder, tmp_path, module)
    file, args = MODULES[module]
    damage(tmp_path / file, how)
    assert_fails(run(module, tmp_path, *args)[0], message)


def test_supply_must_be_given(tmp_path, valid_folder):
    valid_file(valid_folder, tmp_path, "channel")
    assert_fails(run("channel", tmp_path, *MODULES["channel"][1], vdd="")[0], "SIGNOFF_VDD")


# converter load still settling: the steady state is extrapolated from whole patterns

@pytest.mark.parametrize("ratio", [0.2, 0.6])
@pytest.mark.parametrize("sign", [1, -1])
def test_settled_mean_recovers_an_exponential(ratio, sign):
    from measure.converter import settled_mean
    means = [0.1 + sign * 0.03 * ratio ** k for k in range(5)]
    value, found = settled_mean(means)
    assert value == pytest.approx(0.1, abs=1e-9)
    assert found == pytest.approx(ratio)


def test_settled_mean_of_a_settled_window_is_its_last_mean():
    from measure.converter import settled_mean
    assert settled_mean([0.2, 0.2, 0.2]) == (0.2, 0.0)


@pytest.mark.parametrize("means", [[0.1, 0.2, 0.1], [0.1, 0.2, 0.35], [0.1, 0.2]])
def test_settled_mean_refuses_what_is_not_settling(means):
    from measure.converter import WaveformError, settled_mean
    with pytest.raises(WaveformError):
        settled_mean(means)


@pytest.mark.parametrize("outer_a, outer_b", [(7, 8), (8, 7)])
def test_converter_null_from_an_rc_load_still_settling(tmp_path, monkeypatch, outer_a, outer_b):
    gain, tau, pattern = 5e-3, 200e-9, 20
    windows = [(100, outer_a), (80, outer_b)]
    decisions, levels = [], []
    for periods, outer in windows:
        pattern_bits = [1] * outer + [0] * (pattern - outer)
        decisions += pattern_bits * (periods // pattern)
    time, waves = channel_waves(decisions)

    # first-order load driven by the decision: the mean of each pattern settles with ratio exp(-T/tau)
    mag = waves["mag"] > VDD / 2
    drive = np.where(mag, gain * (100 - 36.8), gain * (0 - 36.8))
    output = np.zeros_like(time)
    for k in range(1, time.size):
        step = time[k] - time[k - 1]
        output[k] = output[k - 1] + (drive[k - 1] - output[k - 1]) * (1 - np.exp(-step / tau))
    waves["vcp"] = 1.45 - output / 2
    waves["vcn"] = 1.45 + output / 2
    write_wrdata(tmp_path / "converter.txt", time, waves)

    edges = np.cumsum([0] + [periods for periods, _ in windows]) * PERIOD + OUTPUT_CHANGE
    spans = [f"{edges[0] + 40 * PERIOD:.9e}:{edges[1]:.9e}", f"{edges[1] + 20 * PERIOD:.9e}:{edges[2]:.9e}"]
    figures = measured(monkeypatch, "converter", tmp_path, "--window", spans[0], "--window", spans[1],
                       "--pattern", str(pattern * PERIOD))
    plain = measured(monkeypatch, "converter", tmp_path, "--window", spans[0], "--window", spans[1])
    assert figures["null_pct"] == pytest.approx(36.8, abs=0.05)
    assert abs(plain["null_pct"] - 36.8) > 0.1


def test_sampling_level_moves_the_instant_to_where_ph1e_is_higher():
    from measure.duty import sampling_instants
    time = np.array([0.0, 1e-9, 2e-9])
    ph1e = np.array([VDD, VDD, 0.0])
    half = sampling_instants(time, ph1e, VDD)
    high = sampling_instants(time, ph1e, VDD, 0.75)
    assert half[0] == pytest.approx(1.5e-9)
    assert high[0] == pytest.approx(1.25e-9)


@pytest.mark.parametrize("level", [0, 1, 1.5])
def test_sampling_level_outside_the_supply_fails(level):
    from measure.duty import sampling_instants
    from measure.waveforms import WaveformError
    with pytest.raises(WaveformError):
        sampling_instants(np.array([0.0, 1e-9]), np.array([VDD, 0.0]), VDD, level)
