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

CLOCK_EDGE = 2e-9
TAU = 240e-9
TAIL = 6.6e-6


def level_counts(pattern):
    high = sum(level != 0 for level in pattern)
    toggles = sum((pattern[k] != 0) != (pattern[k - 1] != 0) for k in range(len(pattern)))
    jumps = sum(abs(pattern[k] - pattern[k - 1]) == 2 for k in range(len(pattern)))
    return high, toggles, jumps


# 30 % and 40 % duty, and the second regrouped into two runs
LOW = [1, 0, 0, -1, 0, 0, 0, 0, 1, -1, 0, 0, 0, 0, 0, 0, -1, -1, 0, 0]
HIGH = [1, 0, -1, 1, 0, 0, 1, 0, 0, -1, 0, 0, 1, -1, 0, 0, 0, 1, 0, 0]
GROUPED = [1, 1, 1, 1, -1, -1, 0, 0, 0, 0, 0, 0, -1, -1, 0, 0, 0, 0, 0, 0]
OTHER = [1, 1, 1, -1, -1, 0, 0, 0, 0, 0, 0, 0, -1, -1, 0, 0, 0, 0, 0, 0]


def pattern_case(folder, windows, lead=2):
    """A pattern file as tools/make_cases.py writes it, from windows of (label, pattern, repeats, samples before)."""
    levels = list(windows[0][1][-lead:])
    lines = ["* written by the test"]
    for label, pattern, repeats, before in windows:
        levels += [1] * before
        high, toggles, jumps = level_counts(pattern)
        lines.append(f"* window {label}: samples {len(levels)} to {len(levels) + len(pattern) * repeats}, "
                     f"pattern {len(pattern)}, high {high}, toggles {toggles}, jumps {jumps}")
        levels += list(pattern) * repeats
    levels.append(levels[-1])
    lines.append("* levels " + "".join("+0-"[1 - level] for level in levels))
    lines += [".subckt conv_patterns a ab b bb", ".ends conv_patterns"]
    path = folder / "conv_patterns.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, levels


def converter_run(folder, levels, null=36.8, gain=-0.5, charge=0.0, start=0.0, flip=None):
    """PH2, MAG, the load's outputs and the tail current of a first-order converter model.

    Each sample steers the tail from the clock edge that ends its period, and each MAG toggle adds charge / TAIL
    of MAG-high time.
    """
    count = len(levels)
    edges = np.arange(count) * PERIOD + CLOCK_EDGE
    end = edges[-1] + PERIOD / 2
    clock_changes = np.sort(np.concatenate((edges, edges + PERIOD / 2)))
    mag_bits = np.array([level != 0 for level in levels], dtype=float)
    if flip is not None:
        mag_bits[flip] = 1 - mag_bits[flip]
    waves = {
        "ph2": steps(VDD, clock_changes, np.resize([0.0, VDD], clock_changes.size)),
        "mag": steps(0.0, edges + 0.3e-9, VDD * mag_bits),
    }
    time = np.unique(np.concatenate([np.linspace(0, end, 20 * count), edges, edges + 0.3e-9,
                                     np.clip(waves["ph2"][0], 0, end)]))
    vectors = {name: np.interp(time, *wave) for name, wave in waves.items()}

    # exact first-order update between grid points, the drive held over each step
    high = np.array([levels[k] != 0 for k in range(count)])
    sample = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, count - 1)
    toggled = np.concatenate(([False], high[1:] != high[:-1]))
    output = np.empty_like(time)
    output[0] = start
    for k in range(1, time.size):
        target = gain * (float(high[sample[k - 1]]) - null / 100)
        output[k] = target + (output[k - 1] - target) * np.exp(-(time[k] - time[k - 1]) / TAU)
        if sample[k] != sample[k - 1] and toggled[sample[k]]:
            output[k] += gain * charge / TAIL / TAU
    vectors["vcp"] = 1.45 + output / 2
    vectors["vcn"] = 1.45 - output / 2
    vectors["iconv"] = TAIL + 1e-7 * np.sin(2 * np.pi * time / PERIOD)
    write_wrdata(folder / "converter.txt", time, vectors)


def converter_args(case):
    return ["--case", str(case), "--supply", "iconv"]


def test_level_counts():
    assert level_counts(LOW) == (6, 8, 1)
    assert level_counts(HIGH) == (8, 12, 2)
    assert level_counts(GROUPED) == (8, 4, 1)


@pytest.mark.parametrize("first, second", [(LOW, HIGH), (HIGH, LOW)])
@pytest.mark.parametrize("gain", [-0.5, 0.5])
def test_converter_null_in_counted_duty(tmp_path, monkeypatch, first, second, gain):
    case, levels = pattern_case(tmp_path, [("a", first, 3, 0), ("b", second, 4, 3), ("c", GROUPED, 3, 0)])
    converter_run(tmp_path, levels, gain=gain)
    figures = measured(monkeypatch, "converter", tmp_path, *converter_args(case))
    assert figures["null_pct"] == pytest.approx(36.8, abs=0.01)
    assert figures["null_bracketed"] == 1
    assert figures["duty_a_pct"] == 5 * level_counts(first)[0]
    assert figures["duty_b_pct"] == 5 * level_counts(second)[0]
    assert figures["diff_a_mv"] == pytest.approx(gain * (5 * level_counts(first)[0] - 36.8) * 10, abs=0.05)
    assert figures["toggles_c"] == pytest.approx(0.2)
    assert figures["charge_per_toggle_fc"] == pytest.approx(0, abs=0.01)
    assert figures["tail_ua"] == pytest.approx(6.6, abs=1e-3)
    assert 0 < figures["settle_ratio_a"] < 1


@pytest.mark.parametrize("charge", [0.5e-15, -0.3e-15])
def test_converter_charge_per_toggle(tmp_path, monkeypatch, charge):
    # each window's duty reads high by its toggle rate times charge / (I T)
    case, levels = pattern_case(tmp_path, [("a", LOW, 3, 0), ("b", HIGH, 3, 3), ("c", GROUPED, 3, 0)])
    converter_run(tmp_path, levels, charge=charge)
    figures = measured(monkeypatch, "converter", tmp_path, *converter_args(case))
    assert figures["charge_per_toggle_fc"] == pytest.approx(charge * 1e15, abs=0.02)
    shift = 100 * charge / (TAIL * PERIOD)
    rates = np.array([8, 12]) / 20
    duties = np.array([30, 40]) + rates * shift
    expected = 30 + (36.8 - duties[0]) * 10 / (duties[1] - duties[0])
    assert figures["null_pct"] == pytest.approx(expected, abs=0.01)
    assert abs(figures["null_pct"] - 36.8) > 0.15


def test_converter_null_does_not_follow_the_starting_state(tmp_path, monkeypatch):
    case, levels = pattern_case(tmp_path, [("a", LOW, 3, 0), ("b", HIGH, 3, 3), ("c", GROUPED, 3, 0)])
    found = []
    for start in (-0.03, 0.0, 0.03):
        converter_run(tmp_path, levels, start=start)
        found.append(measured(monkeypatch, "converter", tmp_path, *converter_args(case)))
    nulls = [figures["null_pct"] for figures in found]
    assert max(nulls) - min(nulls) < 0.01
    unsettled = [figures["null_last_pattern_pct"] for figures in found]
    assert max(unsettled) - min(unsettled) > 0.01


@pytest.mark.parametrize("first, second", [((LOW, HIGH)), ((HIGH, LOW))])
def test_converter_extrapolates_an_unbracketed_null(tmp_path, monkeypatch, first, second):
    case, levels = pattern_case(tmp_path, [("a", first, 3, 0), ("b", second, 3, 3), ("c", GROUPED, 3, 0)])
    converter_run(tmp_path, levels, null=63.2)
    figures = measured(monkeypatch, "converter", tmp_path, *converter_args(case))
    assert figures["null_pct"] == pytest.approx(63.2, abs=0.05)
    assert figures["null_bracketed"] == 0


def test_converter_mag_must_follow_the_pattern(tmp_path):
    case, levels = pattern_case(tmp_path, [("a", LOW, 3, 0), ("b", HIGH, 3, 3), ("c", GROUPED, 3, 0)])
    converter_run(tmp_path, levels, flip=40)
    assert_fails(run("converter", tmp_path, *converter_args(case))[0], "MAG reads 1 at sample 40")


def test_converter_needs_a_toggle_window_of_shared_duty(tmp_path):
    case, levels = pattern_case(tmp_path, [("a", LOW, 3, 0), ("b", HIGH, 3, 3), ("c", OTHER, 3, 0)])
    converter_run(tmp_path, levels)
    assert_fails(run("converter", tmp_path, *converter_args(case))[0], "shares neither")


def test_converter_refuses_equal_duties(tmp_path):
    case, levels = pattern_case(tmp_path, [("a", HIGH, 3, 0), ("b", HIGH, 3, 3), ("c", GROUPED, 3, 0)])
    converter_run(tmp_path, levels)
    assert_fails(run("converter", tmp_path, *converter_args(case))[0], "the same duty")


def test_converter_null_from_the_first_two_windows_alone(tmp_path, monkeypatch):
    case, levels = pattern_case(tmp_path, [("a", LOW, 3, 0), ("b", HIGH, 4, 3), ("c", GROUPED, 3, 0)])
    converter_run(tmp_path, levels, charge=0.5e-15)
    whole = measured(monkeypatch, "converter", tmp_path, *converter_args(case))

    # a record that stops a few samples after window b
    stop = 2 + len(LOW) * 3 + 3 + len(HIGH) * 4 + 3
    converter_run(tmp_path, levels[:stop], charge=0.5e-15)
    short = measured(monkeypatch, "converter", tmp_path, *converter_args(case), "--windows", "a", "b")
    assert short["null_pct"] == pytest.approx(whole["null_pct"], abs=1e-4)
    assert "charge_per_toggle_fc" not in short and "duty_c_pct" not in short
    assert_fails(run("converter", tmp_path, *converter_args(case))[0], "clock edges, 206 needed")


@pytest.mark.parametrize("windows, message", [(["a"], "needs two windows"), (["a", "d"], "no window d")])
def test_converter_window_choice_must_place_a_null(tmp_path, windows, message):
    case, levels = pattern_case(tmp_path, [("a", LOW, 3, 0), ("b", HIGH, 3, 3), ("c", GROUPED, 3, 0)])
    converter_run(tmp_path, levels)
    assert_fails(run("converter", tmp_path, *converter_args(case), "--windows", *windows)[0], message)


@pytest.mark.parametrize("how, message", [
    ("missing", "not found"),
    ("counts", "its levels give"),
    ("levels", "no levels line"),
    ("garbled levels", "unreadable levels"),
    ("garbled window", "unreadable window"),
    ("two windows", "2 windows"),
    ("short levels", "runs past"),
])
def test_converter_case_file_must_be_whole(tmp_path, how, message):
    case, levels = pattern_case(tmp_path, [("a", LOW, 3, 0), ("b", HIGH, 3, 3), ("c", GROUPED, 3, 0)])
    converter_run(tmp_path, levels)
    lines = case.read_text().splitlines(keepends=True)
    if how == "missing":
        case.unlink()
    elif how == "counts":
        lines[1] = lines[1].replace("high 6", "high 7")
    elif how == "levels":
        lines = [line for line in lines if "levels" not in line]
    elif how == "garbled levels":
        lines[4] = lines[4].replace("0", "x", 1)
    elif how == "garbled window":
        lines[2] = lines[2].replace("pattern 20", "pattern twenty")
    elif how == "two windows":
        del lines[3]
    elif how == "short levels":
        lines[4] = lines[4][:100] + "\n"
    if how != "missing":
        case.write_text("".join(lines))
    assert_fails(run("converter", tmp_path, *converter_args(case))[0], message)


def test_clock_edges_must_come_once_a_period():
    from measure.converter import WaveformError, clock_edges
    time = np.linspace(0, 100e-9, 2001)
    clock = np.where((time % 10e-9) < 5e-9, 0.0, 1.8)
    edges, period = clock_edges(time, clock, 0.9)
    assert period == pytest.approx(10e-9, rel=1e-3)
    clock[(time > 46e-9) & (time < 47e-9)] = 0.0
    with pytest.raises(WaveformError, match="comes"):
        clock_edges(time, clock, 0.9)


@pytest.mark.parametrize("one, two", [((0.4, -1e-3), (0.08, -2e-3)), ((0.08, -2e-3), (0.4, -1e-3))])
def test_charge_per_toggle_known_answer_in_both_orders(one, two):
    from measure.converter import charge_per_toggle
    # 1 mV over 0.32 toggles a sample at -0.5 V a unit duty is 0.625 % a toggle, times 66 fC
    charge = charge_per_toggle(*one, *two, gain=-0.5, current=6.6e-6, period=10e-9)
    assert charge == pytest.approx(-0.4125e-15, rel=1e-6)


@pytest.mark.parametrize("args", [
    dict(rate_one=0.4, rate_two=0.38, gain=-0.5, current=6.6e-6),
    dict(rate_one=0.4, rate_two=0.08, gain=0.0, current=6.6e-6),
    dict(rate_one=0.4, rate_two=0.08, gain=-0.5, current=-6.6e-6),
])
def test_charge_per_toggle_refuses_what_cannot_give_it(args):
    from measure.converter import WaveformError, charge_per_toggle
    with pytest.raises(WaveformError):
        charge_per_toggle(diff_one=-1e-3, diff_two=-2e-3, period=10e-9, **args)


# missing, truncated and garbled files

@pytest.fixture(scope="module")
def valid_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("valid")
    case, levels = pattern_case(folder, [("a", LOW, 3, 0), ("b", HIGH, 3, 3), ("c", GROUPED, 3, 0)])
    converter_run(folder, levels)
    time, waves = channel_waves([1, 0, 0] * 40)
    write_wrdata(folder / "channel.txt", time, waves)
    return folder


def valid_file(valid_folder, folder, module):
    shutil.copy(valid_folder / MODULES[module][0], folder)
    if module == "converter":
        shutil.copy(valid_folder / "conv_patterns.sp", folder)


MODULES = {
    "channel": ("channel.txt", ["--last", "100", "--end", "1.215e-06"]),
    "converter": ("converter.txt", ["--supply", "iconv"]),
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
    args = MODULES[module][1]
    if module == "converter":
        args = args + ["--case", str(tmp_path / "conv_patterns.sp")]
    done, figures = run(module, tmp_path, *args)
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
    if module == "converter":
        args = args + ["--case", str(tmp_path / "conv_patterns.sp")]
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
    assert settled_mean([0.1, 0.2, 0.2 + 1e-7]) == (0.2 + 1e-7, 0.0)
    # steps of a few tens of microvolts either way are the simulator's own scatter
    assert settled_mean([-0.0162339, -0.0162313, -0.0162333]) == (-0.0162333, 0.0)
    assert settled_mean([0.0288111, 0.0292166, 0.0291754]) == (0.0291754, 0.0)


@pytest.mark.parametrize("means", [
    [0.1, 0.2, 0.1],
    [0.1, 0.2, 0.17],
    [0.1, 0.1003, 0.1002],
    [0.1, 0.2, 0.199],
    [0.1, 0.2, 0.3],
    [0.1, 0.2, 0.295],
    [0.1, 0.2, 0.35],
    [0.1, 0.1, 0.2],
    [0.1, 0.2],
])
def test_settled_mean_refuses_a_ratio_outside_zero_to_one(means):
    from measure.converter import WaveformError, settled_mean
    with pytest.raises(WaveformError):
        settled_mean(means)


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


@pytest.mark.parametrize("pattern, counts", [
    ([1, 0, -1, -1, 1, 0], (4, 4, 1)),
    ([0, 1, -1, -1, 0, 1], (4, 4, 1)),
    ([-1, 1, 0, 0, 1, 1], (4, 2, 2)),
])
def test_pattern_counts_known_answer(pattern, counts):
    from measure.converter import pattern_counts
    assert pattern_counts(pattern) == counts
    assert pattern_counts(pattern[::-1]) == counts


def test_mean_of_a_ramp_and_an_interval_outside_the_run():
    from measure.converter import WaveformError, mean
    time = np.array([0.0, 1.0, 2.0, 4.0])
    values = np.array([0.0, 1.0, 2.0, 0.0])
    assert mean(time, values, 0.5, 1.5) == pytest.approx(1.0)
    assert mean(time, values, 0.0, 4.0) == pytest.approx(1.0)
    assert mean(time, values, 1.0, 3.0) == pytest.approx(1.5)
    with pytest.raises(WaveformError, match="outside"):
        mean(time, values, 3.0, 5.0)
