import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import make_cases  # noqa: E402
from measure import array  # noqa: E402
from measure.waveforms import WaveformError  # noqa: E402
from test_measure import PERIOD, VDD, assert_fails, measured, run, steps, write_wrdata  # noqa: E402

CASE = ROOT / "tests" / "cases" / "array_samples.sp"
PH1E_FALL = 4.6e-9
PH1E_RISE = 9.45e-9
STROBE_RISE = 5.6e-9
STROBE_FALL = 9.6e-9
OUTPUT_CHANGE = 10.25e-9
SPAN = 0.088
RH = 1.587
RM = 1.542


def bumps(count, starts, sizes, width=0.6e-9):
    """A flat level with a triangular bump of each size starting at each start."""
    time, values = [0.0], [0.0]
    for start, size in zip(starts, sizes):
        time += [start, start + width / 2, start + width]
        values += [0.0, size, 0.0]
    time.append((count + 2) * PERIOD)
    values.append(0.0)
    return np.array(time), np.array(values)


def array_file(folder, victim=None, aggressors=None, flips=(), droops=None, kicks=None, rm_kicks=None,
               span_set=SPAN, drop=(), drift=0.0, span_late=False):
    """An array run with correct decisions, except the (channel, output, sample) in flips.

    droops[channel] lowers that branch's span during every decision, kicks[token] moves the victim's span and
    rm_kicks[token] its rm during decisions made while the aggressors sit at that level. drift moves the
    victim's span and rm by that much a period, as its own settling does.
    """
    _, _, _, span_sample, case_victim, case_aggressors = array.read_case(CASE)
    victim = case_victim if victim is None else victim
    aggressors = case_aggressors if aggressors is None else aggressors
    count = len(victim)
    starts = np.arange(count + 1) * PERIOD
    clock = np.sort(np.concatenate([starts + PH1E_FALL, starts + PH1E_RISE]))
    waves = {"ph1e_3": steps(VDD, clock, np.resize([0.0, VDD], clock.size))}
    strobe = np.sort(np.concatenate([starts + STROBE_RISE, starts + STROBE_FALL]))
    waves["strobe_3"] = steps(0.0, strobe, np.resize([VDD, 0.0], strobe.size))

    mag, sign = array.expected(victim, aggressors)
    for channel, output, index in flips:
        wanted = mag if output == "mag" else sign
        wanted[channel, index] = ~wanted[channel, index]
    changes = np.arange(count) * PERIOD + OUTPUT_CHANGE
    for channel in range(array.CHANNELS):
        waves[f"mag{channel}"] = steps(0.0, changes, VDD * mag[channel].astype(float))
        waves[f"sign{channel}"] = steps(0.0, changes, VDD * sign[channel].astype(float))

    decide = starts[:count] + STROBE_RISE + 0.2e-9
    droops = droops or {}
    kicks = kicks or {}
    rm_kicks = rm_kicks or {}
    for channel in range(array.CHANNELS):
        dip = bumps(count, decide, [droops.get(channel, 0.0)] * count)
        kick = bumps(count, decide, [kicks.get(token, 0.0) for token in aggressors]) \
            if channel == array.VICTIM else bumps(count, [], [])
        grid = np.union1d(dip[0], kick[0])
        rh = RH + np.interp(grid, *kick) / 2 - np.interp(grid, *dip) / 2
        rl = RH - SPAN - np.interp(grid, *kick) / 2 + np.interp(grid, *dip) / 2
        if channel == array.VICTIM:
            grid = np.union1d(grid, np.linspace(0, (count + 2) * PERIOD, 4 * count))
            rh = RH + np.interp(grid, *kick) / 2 - np.interp(grid, *dip) / 2 + drift * grid / PERIOD
            rl = RH - SPAN - np.interp(grid, *kick) / 2 + np.interp(grid, *dip) / 2
        waves[f"rh{channel}"] = (grid, rh)
        waves[f"rl{channel}"] = (grid, rl)
    rm = bumps(count, decide, [rm_kicks.get(token, 0.0) for token in aggressors])
    rm_grid = np.union1d(rm[0], np.linspace(0, (count + 2) * PERIOD, 4 * count))
    waves["rm3"] = (rm_grid, RM + np.interp(rm_grid, *rm) + drift * rm_grid / PERIOD)
    span_at = (span_sample - (1 if span_late else 2)) * PERIOD + 7e-9
    waves["span"] = (np.array([0.0, span_at, span_at + 0.2e-9]), np.array([0.0, 0.0, span_set]))
    for name in drop:
        del waves[name]

    end = (count + 1.5) * PERIOD
    grid = [np.linspace(0, end, 40 * count)] + [np.clip(wave[0], 0, end) for wave in waves.values()]
    grid.append(np.random.default_rng(3).uniform(0, end, 20 * count))
    time = np.unique(np.concatenate(grid))
    write_wrdata(folder / "array_decisions.txt", time, {name: np.interp(time, *wave) for name, wave in waves.items()})


def figures(monkeypatch, folder, case=CASE):
    return measured(monkeypatch, "array", folder, "--case", str(case))


def test_correct_decisions_read_no_error(tmp_path, monkeypatch):
    array_file(tmp_path)
    result = figures(monkeypatch, tmp_path)
    assert result["errors"] == 0
    assert result["judged"] == 8 * 32
    assert result["droop_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["crosstalk_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("flips", [[(3, "mag", 9)], [(0, "sign", 20), (2, "mag", 31)], [(1, "mag", 0)]])
def test_each_wrong_output_counts(tmp_path, monkeypatch, flips):
    array_file(tmp_path, flips=flips)
    assert figures(monkeypatch, tmp_path)["errors"] == len(flips)


def test_expected_levels_follow_the_thresholds():
    mag, sign = array.expected(["P+", "P-", "Z+", "Z-", "N+", "N-"], ["I+", "F+", "I-", "F-", "F+", "I+"])
    assert mag[array.VICTIM].tolist() == [True, False, False, False, False, True]
    assert sign[array.VICTIM].tolist() == [True, True, True, False, False, False]
    for channel in range(3):
        assert mag[channel].tolist() == [False, True, False, True, True, False]
        assert sign[channel].tolist() == [True, True, False, False, True, True]


@pytest.mark.parametrize("droops, worst", [({0: 1.2e-3, 3: 0.5e-3}, 1.2), ({0: 0.5e-3, 3: 1.9e-3}, 1.9)])
def test_droop_is_the_worst_branch(tmp_path, monkeypatch, droops, worst):
    array_file(tmp_path, droops=droops)
    result = figures(monkeypatch, tmp_path)
    assert result["droop_mv"] == pytest.approx(worst, rel=0.02)
    assert result["droop_0_mv"] == pytest.approx(droops[0] * 1e3, rel=0.02)
    assert result["droop_3_mv"] == pytest.approx(droops[3] * 1e3, rel=0.02)
    assert result["droop_1_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("kicks, rm_kicks, span_mv, rm_mv",
                         [({"I+": 0.8e-3, "I-": 0.8e-3}, {"F+": 0.3e-3, "F-": 0.3e-3}, 0.8, 0.3),
                          ({"F+": 0.2e-3, "F-": 0.2e-3}, {"I+": -1.0e-3, "I-": -1.0e-3}, 0.2, 1.0)])
def test_crosstalk_is_the_change_as_the_aggressors_step(tmp_path, monkeypatch, kicks, rm_kicks, span_mv, rm_mv):
    array_file(tmp_path, kicks=kicks, rm_kicks=rm_kicks)
    result = figures(monkeypatch, tmp_path)
    assert result["crosstalk_span_mv"] == pytest.approx(span_mv, rel=0.03)
    assert result["crosstalk_rm_mv"] == pytest.approx(rm_mv, rel=0.03)
    assert result["crosstalk_mv"] == pytest.approx(max(span_mv, rm_mv), rel=0.03)


def test_one_aggressor_level_alone_is_seen(tmp_path, monkeypatch):
    array_file(tmp_path, kicks={"F+": 0.4e-3})
    assert figures(monkeypatch, tmp_path)["crosstalk_span_mv"] == pytest.approx(0.4, rel=0.03)


def test_a_kick_common_to_every_level_is_no_crosstalk(tmp_path, monkeypatch):
    array_file(tmp_path, kicks={token: 0.7e-3 for token in ("I+", "F+", "I-", "F-")})
    assert figures(monkeypatch, tmp_path)["crosstalk_span_mv"] == pytest.approx(0.0, abs=1e-3)


def test_the_victims_own_drift_is_no_crosstalk(tmp_path, monkeypatch):
    array_file(tmp_path, drift=0.3e-3)
    result = figures(monkeypatch, tmp_path)
    assert result["crosstalk_rm_mv"] == pytest.approx(0.0, abs=1e-3)
    assert result["crosstalk_span_mv"] == pytest.approx(0.0, abs=1e-3)


def test_crosstalk_block_needs_three_judged_samples(tmp_path):
    case = tmp_path / "case.sp"
    case.write_text(CASE.read_text().replace("block 4,", "block 3,"))
    with pytest.raises(WaveformError, match="whole blocks"):
        array.read_case(case)


def test_victim_distance_against_the_span_at_its_decisions(tmp_path, monkeypatch):
    array_file(tmp_path)
    assert figures(monkeypatch, tmp_path)["victim_distance_mv"] == pytest.approx(6.0, abs=1e-3)
    array_file(tmp_path, span_set=SPAN + 2e-3)
    assert figures(monkeypatch, tmp_path)["victim_distance_mv"] == pytest.approx(4.0, abs=1e-3)


def test_generated_case_matches_its_table(tmp_path):
    path = make_cases.write_array(tmp_path, *make_cases.ARRAY[0])
    assert path.endswith("array_samples.sp")
    assert Path(path).read_text() == CASE.read_text()
    lead, block, distance, span_sample, victim, aggressors = array.read_case(path)
    assert (lead, block, distance, span_sample) == (8, 4, pytest.approx(6e-3), 16)
    assert victim[span_sample:span_sample + block] == ["P+"] * block
    middles = []
    for start in range(lead, len(victim), block):
        first, middle, last = aggressors[start + 1:start + block]
        assert first[0] == last[0] != middle[0]
        assert (first[1], last[1]) == ("+", "-")
        assert aggressors[start][0] == middle[0]
        middles.append(middle)
    assert sorted(set(middles)) == ["F+", "F-", "I+", "I-"]


def test_victim_levels_are_placed_on_the_span():
    assert make_cases.victim_value("P-", 0.09, 6e-3) == pytest.approx(0.084)
    assert make_cases.victim_value("N-", 0.09, 6e-3) == pytest.approx(-0.096)
    assert make_cases.victim_value("Z-", 0.09, 6e-3) == pytest.approx(-0.006)
    assert make_cases.aggressor_value("F-", 45e-3, 0.2) == pytest.approx(-0.2)
    assert make_cases.aggressor_value("I+", 45e-3, 0.2) == pytest.approx(0.045)


# garbled or missing input must fail

def test_missing_vector_fails(tmp_path):
    array_file(tmp_path, drop=["rm3"])
    assert_fails(run("array", tmp_path, "--case", str(CASE))[0], "rm3")


def test_short_run_fails(tmp_path):
    array_file(tmp_path, victim=["Z+"] * 30, aggressors=["I+"] * 30)
    assert_fails(run("array", tmp_path, "--case", str(CASE))[0], "33 needed")


def test_unset_span_fails(tmp_path):
    array_file(tmp_path, span_set=0.0)
    assert_fails(run("array", tmp_path, "--case", str(CASE))[0], "did not measure it")


def test_span_set_late_fails(tmp_path, monkeypatch):
    array_file(tmp_path, span_late=True)
    assert_fails(run("array", tmp_path, "--case", str(CASE))[0], "not set between samples 14 and 15")


def test_garbled_data_fails(tmp_path):
    array_file(tmp_path)
    path = tmp_path / "array_decisions.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("".join(lines))
    assert_fails(run("array", tmp_path, "--case", str(CASE))[0], "garbled")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("* aggressors ", "* others "), "missing"),
    (lambda text: text.replace("* victim Z+", "* victim Q+"), "unknown levels"),
    (lambda text: text.replace("block 4,", "block 5,"), "whole blocks"),
    (lambda text: text.replace("span set before sample 16", "span set before sample 15"), "first whose level"),
    (lambda text: text.replace("span set before sample 16", "span set at sample 16"), "unreadable span"),
    (lambda text: text.replace("distance 6 mV", "distance six mV"), "unreadable"),
])
def test_garbled_case_fails(tmp_path, edit, message):
    array_file(tmp_path)
    case = tmp_path / "case.sp"
    case.write_text(edit(CASE.read_text()))
    assert_fails(run("array", tmp_path, "--case", str(case))[0], message)


def test_missing_case_fails(tmp_path):
    array_file(tmp_path)
    assert_fails(run("array", tmp_path, "--case", str(tmp_path / "none.sp"))[0], "not found")
