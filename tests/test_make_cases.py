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


def levels_at_samples(path, periods):
    time, values, comments = make_cases.read_pwl(path)
    return np.interp(np.arange(periods) * 10e-9 + 4.6e-9, time, values), time, comments


@pytest.mark.parametrize("windows", [[(100, 7), (100, 8)], [(60, 8), (100, 7)]])
def test_staircase_patterns(tmp_path, windows):
    make_cases.write_stair(tmp_path, "conv_stair", windows, 20, 0.1, 7.5e-9, "converter-stair")
    periods = sum(count for count, _ in windows)
    levels, time, comments = levels_at_samples(tmp_path / "conv_stair.sp", periods)

    distance = np.minimum(np.abs(levels), np.abs(np.abs(levels) - 0.09))
    assert distance.min() >= 0.02
    assert 0.05 < np.std(levels) < 0.2

    start = 0
    for label, (count, outer) in zip("ab", windows):
        window = levels[start:start + count].reshape(-1, 20)
        assert np.all(np.count_nonzero(np.abs(window) > 0.09, axis=1) == outer)
        assert np.all(window == window[0])
        end = start + count
        assert f"window {label}: {start * 1e-8:.6g} to {end * 1e-8:.6g} s, MAG duty {5 * outer:g} %" in comments
        start = end

    # levels change 7.5 ns into the period, in 100 ps
    changes = time[1:-1:2]
    assert np.allclose(changes % 10e-9, 7.5e-9, atol=1e-15)
    assert np.allclose(time[2:-1:2] - changes, 100e-12, atol=1e-15)


def test_staircase_in_cases_is_the_generator_output(tmp_path):
    make_cases.main([str(tmp_path), "--only", "conv_stair"])
    assert (tmp_path / "conv_stair.sp").read_bytes() == (CASES / "conv_stair.sp").read_bytes()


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
