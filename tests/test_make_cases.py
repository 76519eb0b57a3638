import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import make_cases  # noqa: E402

CASES = ROOT / "tests" / "cases"

# EMF of a matched 50 ohm source delivering the power into 50 ohm
EMF_RMS = {-20: 44.72e-3, -15: 79.53e-3, -10: 141.4e-3}


def band_fraction(time, values, low, high):
    power = np.abs(np.fft.rfft(values)) ** 2
    frequency = np.fft.rfftfreq(time.size, time[1] - time[0])
    return power[(frequency >= low) & (frequency <= high)].sum() / power.sum()


@pytest.mark.parametrize("name, dbm, length", [
    ("if_m15dbm_a", -15, 40e-6),
    ("if_m15dbm_b", -15, 40e-6),
    ("if_m20dbm_c", -20, 2e-6),
    ("if_m10dbm_d", -10, 2e-6),
])
def test_records_have_power_band_and_step(name, dbm, length):
    path = CASES / f"{name}.sp"
    time, values, comments = make_cases.read_pwl(path)
    assert comments[0].startswith("written by tools/make_cases.py")
    assert path.stat().st_size < 3e6
    assert time[-1] == pytest.approx(length - 1e-9)
    assert np.allclose(np.diff(time), 1e-9, rtol=1e-6, atol=0)

    rms = np.sqrt(np.mean(values ** 2))
    assert abs(20 * np.log10(rms / EMF_RMS[dbm])) < 0.2

    assert band_fraction(time, values, 1.99e6, 40.01e6) > 1 - 1e-4
    assert 0.4 < band_fraction(time, values, 2e6, 21e6) < 0.6
    if length > 10e-6:
        # each 2 MHz at the band edges holds 2/38 of a flat spectrum
        assert 0.03 < band_fraction(time, values, 2e6, 4e6) < 0.08
        assert 0.03 < band_fraction(time, values, 38e6, 40e6) < 0.08


@pytest.mark.parametrize("name, dbm, seed_name, length", make_cases.RECORDS)
def test_records_in_cases_are_the_generator_output(tmp_path, name, dbm, seed_name, length):
    make_cases.write_record(tmp_path, name, dbm, seed_name, length)
    assert (tmp_path / f"{name}.sp").read_bytes() == (CASES / f"{name}.sp").read_bytes()


def test_record_is_stable_for_a_seed_name(tmp_path):
    for folder in ("one", "two"):
        (tmp_path / folder).mkdir()
        make_cases.write_record(tmp_path / folder, "if_m20dbm_c", -20, "record-c", 2e-6)
    written = (tmp_path / "one" / "if_m20dbm_c.sp").read_bytes()
    assert written == (tmp_path / "two" / "if_m20dbm_c.sp").read_bytes()

    make_cases.write_record(tmp_path / "one", "if_m20dbm_c", -20, "record-x", 2e-6)
    assert (tmp_path / "one" / "if_m20dbm_c.sp").read_bytes() != written


def sampled_inputs(path, count):
    """Flip-flop inputs at each sample's clock edge, 2 ns into its period, as 0 or 1."""
    comments, sources = make_cases.read_patterns(path)
    instants = np.arange(count) * 10e-9 + 2e-9
    return comments, {node: np.interp(instants, *wave) for node, wave in sources.items()}, sources


def window_lines(comments):
    form = re.compile(r"window (\w+): samples (\d+) to (\d+), pattern (\d+), high (\d+), toggles (\d+), jumps (\d+)$")
    found = [form.match(line) for line in comments if line.startswith("window ")]
    assert all(found)
    return [(match.group(1), *(int(part) for part in match.groups()[1:])) for match in found]


def test_patterns_in_cases_are_the_generator_output(tmp_path):
    make_cases.main([str(tmp_path), "--only", "conv_patterns"])
    assert (tmp_path / "conv_patterns.sp").read_bytes() == (CASES / "conv_patterns.sp").read_bytes()


def test_pattern_windows_hold_their_stated_counts():
    comments, _ = make_cases.read_patterns(CASES / "conv_patterns.sp")
    assert comments[0].startswith("written by tools/make_cases.py")
    levels = np.array([{"+": 1, "0": 0, "-": -1}[c] for c in comments[-1].removeprefix("levels ")])
    windows = window_lines(comments)
    assert [window[0] for window in windows] == ["a", "b", "c"]
    patterns = {}
    for label, first, end, length, high, toggles, jumps in windows:
        pattern = levels[first:first + length]
        assert np.array_equal(levels[first:end], np.tile(pattern, (end - first) // length))
        assert make_cases.level_counts(pattern) == (high, toggles, jumps)
        assert make_cases.side_toggles(pattern) == (toggles // 2, toggles // 2)
        patterns[label] = (pattern, high / length, toggles / length)

    # two duties bracketing 36.8 %, toggles near the IF's 0.46 a sample
    assert patterns["a"][1] < 0.368 < patterns["b"][1]
    for label in "ab":
        assert 0.38 <= patterns[label][2] <= 0.5

    # window c regroups window b's levels, so only its toggles differ
    assert sorted(patterns["c"][0]) == sorted(patterns["b"][0])
    assert patterns["c"][2] < patterns["b"][2] - 0.2


def test_pattern_sources_follow_the_levels():
    comments, _ = make_cases.read_patterns(CASES / "conv_patterns.sp")
    levels = np.array([{"+": 1, "0": 0, "-": -1}[c] for c in comments[-1].removeprefix("levels ")])
    comments, sampled, sources = sampled_inputs(CASES / "conv_patterns.sp", levels.size)
    assert np.array_equal(sampled["a"], levels == 1)
    assert np.array_equal(sampled["b"], levels != -1)
    assert np.array_equal(sampled["ab"], levels != 1)
    assert np.array_equal(sampled["bb"], levels == -1)

    # inputs change 8.5 ns into the period, in 100 ps
    for time, _ in sources.values():
        changes = time[1:-1:2]
        assert np.allclose(changes % 10e-9, 8.5e-9, atol=1e-15)
        assert np.allclose(time[2:-1:2] - changes, 100e-12, atol=1e-15)


@pytest.mark.parametrize("high, toggles, jumps", [(8, 10, 1), (10, 12, 2), (17, 22, 1)])
def test_drawn_pattern_has_the_counts_asked_for(high, toggles, jumps):
    length = 25 if high < 12 else 50
    pattern = make_cases.draw_pattern(length, high, toggles, jumps, "test-seed")
    assert make_cases.level_counts(pattern) == (high, toggles, jumps)
    assert make_cases.side_toggles(pattern) == (toggles // 2, toggles // 2)
    assert np.array_equal(pattern, make_cases.draw_pattern(length, high, toggles, jumps, "test-seed"))
    assert not np.array_equal(pattern, make_cases.draw_pattern(length, high, toggles, jumps, "other-seed"))


def test_level_counts_known_answer_both_ways():
    # cyclic: the last sample's toggle into the first counts
    assert make_cases.level_counts([1, 0, -1, -1, 1, 0]) == (4, 4, 1)
    assert make_cases.level_counts([0, 1, -1, 0, 0, 0]) == (2, 2, 1)
    assert make_cases.level_counts([-1, 1, 0, 0, 1, 1]) == (4, 2, 2)


def test_side_toggles_known_answer():
    assert make_cases.side_toggles([1, 0, -1, -1, 1, 0]) == (3, 1)
    assert make_cases.side_toggles([0, -1, 0, 1, -1, 0]) == (1, 3)


@pytest.mark.parametrize("high, toggles, jumps", [(8, 11, 1), (8, 10, 2), (3, 10, 1)])
def test_impossible_counts_are_refused(high, toggles, jumps):
    with pytest.raises(ValueError):
        make_cases.draw_pattern(25, high, toggles, jumps, "converter-pattern-a")


def test_regroup_keeps_the_levels_in_two_runs():
    pattern = np.array([1, 0, -1, 0, 0, 1, 0, -1, 0, 0, 1, 0, 0, -1, 0, 0])
    grouped = make_cases.regroup(pattern)
    assert sorted(grouped) == sorted(pattern)
    assert make_cases.level_counts(grouped) == (6, 4, 2)
    assert make_cases.side_toggles(grouped) == (2, 2)
    with pytest.raises(ValueError):
        make_cases.regroup(np.array([1, 0, 0, -1, 0]))


@pytest.mark.parametrize("pattern", [[1, 0, 0, 0, -1, 0, 0, 0, 0, 0], [1, 1, 1, 0, 0, 0, 0, 0, 0, 0]])
def test_settled_states_repeat_and_average_to_the_duty(pattern):
    states = make_cases.settled_states(pattern, samples=4.0)
    decay = np.exp(-1 / 4.0)
    state = states[0]
    for level in pattern:
        high = float(level != 0)
        state = high + (state - high) * decay
    assert state == pytest.approx(states[0], abs=1e-12)
    # a state rises through a high sample and falls through a low one
    drive = np.array(pattern) != 0
    assert np.all(np.diff(np.append(states, states[0]))[drive] > 0)
    assert np.all(np.diff(np.append(states, states[0]))[~drive] < 0)


def test_each_window_starts_near_its_settled_state():
    levels, spans = make_cases.pattern_schedule(*make_cases.PATTERNS[0][1:])
    decay = np.exp(-1 / make_cases.LOAD_SAMPLES)
    state, trace = spans[0][4] / spans[0][2], []
    for level in levels:
        trace.append(state)
        high = float(level != 0)
        state = high + (state - high) * decay
    for label, first, length, *_ in spans:
        settled = make_cases.settled_states(levels[first:first + length])[0]
        assert abs(trace[first] - settled) < 0.005, label


# quantizer probes

def test_probe_case_is_the_generator_output(tmp_path):
    make_cases.main([str(tmp_path), "--only", "quantizer_probe"])
    assert (tmp_path / "quantizer_probe.sp").read_bytes() == (CASES / "quantizer_probe.sp").read_bytes()


def test_probes_then_the_record():
    name, lead, pattern, crossing, full_scale, record_name, part, place = make_cases.PROBES[0]
    time, values, comments = make_cases.read_pwl(CASES / f"{name}.sp")
    assert comments[0].startswith("written by tools/make_cases.py")
    assert np.all(np.diff(time) > 0)

    # full scale at the crossing instant, ramps through zero there at the record's steepest slope
    _, dbm, seed_name, length = next(entry for entry in make_cases.RECORDS if entry[0] == record_name)
    record_time, record_values = make_cases.record(dbm, seed_name, length)
    chosen = (record_time >= part[0] - 0.5e-9) & (record_time < part[1] - 0.5e-9)
    steepest = np.abs(np.diff(record_values[chosen])).max() / 1e-9
    assert 15e6 < steepest < 30e6
    for index, kind in enumerate(pattern):
        centre = lead + index * 10e-9 + crossing
        level = np.interp(centre, time, values)
        slope = (np.interp(centre + 0.5e-9, time, values) - np.interp(centre - 0.5e-9, time, values)) / 1e-9
        expected = {"P": (full_scale, 0.0), "N": (-full_scale, 0.0), "R": (0.0, steepest), "F": (0.0, -steepest)}
        # values are written to four digits
        assert level == pytest.approx(expected[kind][0], abs=1e-5)
        assert slope == pytest.approx(expected[kind][1], rel=1e-3, abs=1e3)

    # quiet lead-in, then the record's part from its place on
    assert np.all(values[time <= lead] == 0)
    after = time >= place
    assert np.allclose(values[after], record_values[chosen], rtol=1e-3, atol=1e-6)
    assert np.allclose(time[after], place + np.arange(np.count_nonzero(chosen)) * 1e-9, atol=1e-15)


# monitor streams

def monitor_files():
    comments, sign, mag = make_cases.read_stream(CASES / "monitor_windows.hex")
    _, samples, rows = make_cases.read_expected(CASES / "monitor_windows_expected.txt")
    return comments, sign, mag, samples, rows


def test_monitor_cases_are_the_generator_output(tmp_path):
    make_cases.main([str(tmp_path), "--only", "monitor_windows", "--only", "monitor_reset"])
    for name in ("monitor_windows.hex", "monitor_windows_expected.txt", "monitor_reset.hex"):
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


def test_monitor_stream_is_stable_for_its_seed_names():
    name, mag_seed, sign_seed, blocks, tail = make_cases.MONITOR[0]
    sign, mag = make_cases.monitor_stream(mag_seed, sign_seed, blocks, tail)
    again = make_cases.monitor_stream(mag_seed, sign_seed, blocks, tail)
    assert np.array_equal(sign, again[0]) and np.array_equal(mag, again[1])
    other = make_cases.monitor_stream("other-mag", "other-sign", blocks, tail)
    assert not np.array_equal(mag, other[1]) and not np.array_equal(sign, other[0])


@pytest.mark.parametrize("name, mag_seed, sign_seed, blocks, tail", make_cases.MONITOR + make_cases.MONITOR_RESET)
def test_monitor_stream_holds_its_block_counts(name, mag_seed, sign_seed, blocks, tail):
    comments, sign, mag = make_cases.read_stream(CASES / f"{name}.hex")
    assert comments[0] == make_cases.written_by(name)
    assert mag.size == len(blocks) * 1024 + tail
    assert list(mag[:len(blocks) * 1024].reshape(-1, 1024).sum(axis=1)) == blocks
    assert not mag[len(blocks) * 1024:].any()
    # SIGN is drawn apart from MAG, so both levels meet both MAG levels
    for level in (0, 1):
        assert 0.4 < sign[mag == level].mean() < 0.6


def rtl_parameter(name):
    rtl = (ROOT / "rtl" / "agc_monitor.sv").read_text()
    return int(re.search(rf"parameter int {name} = (\d+)", rtl).group(1))


def counted_band(half_width):
    """Counts of a 4,096-sample window that the model's window counter puts within 36.8 +/- half_width %."""
    counts = np.arange(4097)
    mag = np.zeros((4096, counts.size))
    for column, count in enumerate(counts):
        mag[:count, column] = 1
    duty, _ = make_cases.loop.window_duty(mag)
    return counts[np.abs(duty[0] - make_cases.loop.TARGET) <= half_width]


def test_monitor_band_is_the_rtl_band():
    # the model's band, 36.8 +/- 2.5 % of 4,096, holds exactly the counts between the RTL's parameters
    low, high = rtl_parameter("BAND_LO"), rtl_parameter("BAND_HI")
    assert (low, high) == (1405, 1609)
    assert np.array_equal(counted_band(make_cases.loop.BAND), np.arange(low, high + 1))


def test_monitor_hold_band_and_release_are_the_rtl_parameters():
    low, high = rtl_parameter("HOLD_LO"), rtl_parameter("HOLD_HI")
    assert (low, high) == (1303, 1712)
    assert np.array_equal(counted_band(make_cases.loop.HOLD), np.arange(low, high + 1))
    assert rtl_parameter("RELEASE") == make_cases.loop.RELEASE == 4


def rule_from_counts(counts, band=(1405, 1609), hold=(1303, 1712), release=4):
    """The lock rule on integer counts, written apart from the model's own."""
    lock, previous_in, locked, outside = [], False, False, 0
    for count in counts:
        inside = band[0] <= count <= band[1]
        outside = 0 if inside else outside + 1
        if locked:
            locked = hold[0] <= count <= hold[1] and outside < release
        else:
            locked = inside and previous_in
        previous_in = inside
        lock.append(int(locked))
    return np.array(lock)


def test_monitor_expected_windows_follow_the_stream():
    comments, sign, mag, samples, rows = monitor_files()
    assert samples == mag.size
    ends, counts, in_band, lock = rows.T
    assert np.array_equal(ends, np.arange(4096, mag.size + 1, 1024))
    assert ends[-1] < samples
    totals = np.concatenate([[0], np.cumsum(mag)])
    assert np.array_equal(counts, totals[ends] - totals[ends - 4096])
    assert np.array_equal(in_band, (counts >= 1405) & (counts <= 1609))
    assert np.array_equal(lock, rule_from_counts(counts))


def test_monitor_windows_hit_each_band_edge_and_the_extremes():
    *_, rows = monitor_files()
    counts = list(rows[:, 1])
    for count in (1404, 1405, 1609, 1610, 1302, 1303, 1712, 1713, 0, 4096):
        assert count in counts, count


def outside_runs(in_band):
    """Windows in a row outside the band, counted at each window."""
    runs, run = [], 0
    for inside in in_band:
        run = 0 if inside else run + 1
        runs.append(run)
    return np.array(runs)


def test_monitor_lock_is_acquired_held_released_and_acquired_again():
    *_, rows = monitor_files()
    counts, in_band, lock = rows[:, 1], rows[:, 2], rows[:, 3]
    before = np.concatenate([[0], lock[:-1]])
    acquired = np.nonzero((before == 0) & (lock == 1))[0]
    lost = np.nonzero((before == 1) & (lock == 0))[0]
    held = (before == 1) & (lock == 1)
    runs = outside_runs(in_band)
    assert lost.size >= 4 and acquired.size >= 4
    assert acquired[0] < lost[0] < acquired[-1]

    # held one count inside each edge of the hold band and either side of the band's edges
    for count in (1303, 1404, 1610, 1712):
        assert np.any(held & (counts == count)), count
    # lost one count outside the hold band, at the first window out of the band
    for count in (1302, 1713):
        assert np.any((before == 1) & (lock == 0) & (counts == count) & (runs == 1)), count
    # held at the third window in a row outside the band, lost at the fourth, inside the hold band, on both sides
    for side in (counts < 1405, counts > 1609):
        assert np.any(held & side & (runs == 3))
        assert np.any((before == 1) & (lock == 0) & side & (runs == 4) & (counts >= 1303) & (counts <= 1712))
    # a window in the band ends an outside run: three out, one in, three out, and the lock holds throughout
    assert any(runs[k] == 3 and in_band[k - 3] and runs[k - 4] == 3 and lock[k - 7:k + 1].all()
               for k in range(7, lock.size))
    # no lock within the hold band without the band, nor in band after a window out of it
    assert np.any((before == 0) & (lock == 0) & (in_band == 0) & (counts >= 1303) & (counts <= 1712)
                  & (np.concatenate([[0], in_band[:-1]]) == 0))
    assert np.any((in_band == 1) & (np.concatenate([[0], in_band[:-1]]) == 0) & (lock == 0))


def test_monitor_window_newest_samples_are_high_at_some_ends():
    # a window that drops its newest sample then counts one less at those ends
    _, _, mag, _, rows = monitor_files()
    assert np.count_nonzero(mag[rows[:, 0] - 1]) >= 3


def test_monitor_reset_stream_reaches_two_window_ends():
    name, mag_seed, sign_seed, blocks, tail = make_cases.MONITOR_RESET[0]
    _, _, mag = make_cases.read_stream(CASES / f"{name}.hex")
    ends, counts, in_band, lock = make_cases.monitor_windows(mag)
    assert np.count_nonzero(ends < mag.size) >= 2
    assert lock.any()


def windows_stream(counts):
    """MAG whose windows count exactly counts: four equal blocks for the first, then each block set by the
    difference between neighbouring windows, with its high samples at its start and 64 low samples after."""
    blocks = [counts[0] // 4] * 4
    for index in range(len(counts) - 1):
        blocks.append(blocks[index] + counts[index + 1] - counts[index])
    assert counts[0] % 4 == 0 and all(0 <= high <= 1024 for high in blocks)
    mag = np.zeros(len(blocks) * 1024 + 64, dtype=int)
    for index, high in enumerate(blocks):
        mag[index * 1024:index * 1024 + high] = 1
    return mag


@pytest.mark.parametrize("counts, lock", [
    # acquired, held outside the band on the low side, released below the hold band
    ([1500, 1500, 1404, 1303, 1302, 1500], [0, 1, 1, 1, 0, 0]),
    # the same on the high side
    ([1500, 1500, 1610, 1712, 1713, 1500], [0, 1, 1, 1, 0, 0]),
    # released at the fourth window in a row outside the band, from either side
    ([1500, 1500, 1404, 1610, 1400, 1700, 1500, 1500], [0, 1, 1, 1, 1, 0, 0, 1]),
    # the reverse order, and three out then back in holds
    ([1500, 1500, 1700, 1400, 1610, 1404, 1500, 1500], [0, 1, 1, 1, 1, 0, 0, 1]),
    ([1500, 1500, 1700, 1400, 1610, 1500, 1404, 1500], [0, 1, 1, 1, 1, 1, 1, 1]),
    # no acquisition within the hold band, nor from a window out of the band
    ([1304, 1404, 1610, 1500, 1712, 1500, 1500], [0, 0, 0, 0, 0, 0, 1]),
])
def test_lock_rule_known_answers(counts, lock):
    _, written, _, states = make_cases.monitor_windows(windows_stream(counts))
    assert list(written) == counts
    assert list(states) == lock
    assert list(rule_from_counts(counts)) == lock


def test_lock_rule_with_one_window_release_is_the_narrow_rule():
    counts = np.array([1500, 1500, 1404, 1500, 1500, 1612, 1712, 1500, 1500])
    duty = 100 * counts / 4096
    lock = make_cases.loop.lock_states(duty, hold=make_cases.loop.BAND, release=1)
    in_band = (counts >= 1405) & (counts <= 1609)
    assert np.array_equal(lock, in_band & np.concatenate([[False], in_band[:-1]]))
    assert np.array_equal(lock, make_cases.loop.lock_states(duty, release=1))


@pytest.mark.parametrize("duty, rule", [
    (np.full((4, 2), 36.8), {}),
    (np.array([36.8, np.nan, 36.8]), {}),
    (np.full(4, 36.8), {"hold": 2.0}),
    (np.full(4, 36.8), {"release": 0}),
    (np.full(4, 36.8), {"band": 0.0}),
])
def test_lock_rule_refuses_garbled_input(duty, rule):
    with pytest.raises(make_cases.loop.ModelError):
        make_cases.loop.lock_states(duty, **rule)


def test_garbled_expected_file_fails(tmp_path):
    path = tmp_path / "garbled_expected.txt"
    path.write_text("// comment\nsamples 9000\n4096 1500 1 x\n")
    with pytest.raises(ValueError):
        make_cases.read_expected(path)
