import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))

from test_measure import PERIOD, assert_fails, channel_waves, measured, run, write_wrdata  # noqa: E402


@pytest.mark.parametrize("first, later, expected", [(0.2, 0.7, 20.0), (0.7, 0.2, 70.0)])
def test_start_duty_counts_the_first_samples_after_the_start(tmp_path, monkeypatch, first, later, expected):
    # 10 samples before the start instant, all high, must not count
    decisions = [1] * 10 + [1] * int(first * 50) + [0] * int((1 - first) * 50)
    decisions += [1] * int(later * 50) + [0] * int((1 - later) * 50)
    time, waves = channel_waves(decisions)
    write_wrdata(tmp_path / "channel.txt", time, waves)
    figures = measured(monkeypatch, "channel", tmp_path, "--last", "50", "--end", str(time[-1]),
                       "--first", "50", "--after", str(10 * PERIOD))
    assert figures["start_duty_pct"] == pytest.approx(expected)
    assert figures["duty_pct"] == pytest.approx(100 * later)


def test_start_duty_needs_its_samples(tmp_path):
    time, waves = channel_waves([1, 0] * 30)
    write_wrdata(tmp_path / "channel.txt", time, waves)
    done, _ = run("channel", tmp_path, "--last", "20", "--end", str(time[-1]), "--first", "50",
                  "--after", str(20 * PERIOD))
    assert_fails(done, "50 needed")


def test_record_that_stops_early_fails(tmp_path):
    time, waves = channel_waves([1, 0, 0] * 20)
    write_wrdata(tmp_path / "channel.txt", time, waves)
    done, figures = run("channel", tmp_path, "--last", "30", "--end", str(time[-1] + 0.5 * PERIOD))
    assert done.returncode == 0, done.stderr
    assert figures["duty_pct"] == pytest.approx(100 / 3, abs=3.4)
    assert_fails(run("channel", tmp_path, "--last", "30", "--end", str(time[-1] + 1.5 * PERIOD))[0],
                 "before the run's end")


def test_end_must_be_given(tmp_path):
    time, waves = channel_waves([1, 0] * 20)
    write_wrdata(tmp_path / "channel.txt", time, waves)
    assert_fails(run("channel", tmp_path, "--last", "20")[0], "--end")
