import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.waveforms import WaveformError, crossings, read_wrdata, sample

HEADER = " time            v(xdut.xclk.ph1e) v(mag)          \n"
ROWS = [
    " 0.00000000e+00  1.80000000e+00  0.00000000e+00 \n",
    " 1.00000000e-09  0.00000000e+00  1.80000000e+00 \n",
    " 2.50000000e-09  1.80000000e+00  9.00000000e-01 \n",
]


def write(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return str(path)


def test_reads_named_vectors(tmp_path):
    time, vectors = read_wrdata(write(tmp_path, HEADER + "".join(ROWS)), ["ph1e", "mag"])
    assert time.tolist() == [0, 1e-9, 2.5e-9]
    assert vectors["ph1e"].tolist() == [1.8, 0, 1.8]
    assert vectors["mag"].tolist() == [0, 1.8, 0.9]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (HEADER, "no data rows"),
    (HEADER + ROWS[0], "rows"),
    (HEADER + "".join(ROWS)[:-5], "cut"),
    (HEADER + ROWS[0] + " 1.0e-09  abc  0.0 \n" + ROWS[2], "garbled"),
    (HEADER + ROWS[0] + " 1.0e-09  0.0 \n" + ROWS[2], "garbled"),
    (HEADER + ROWS[0] + " 1.0e-09  0.0  1.0  2.0 \n" + ROWS[2], "garbled"),
    (HEADER + ROWS[0] + " 1.0e-09  nan  1.0 \n" + ROWS[2], "finite"),
    (HEADER.replace("v(mag)", "v(sign)") + "".join(ROWS), "missing"),
    (HEADER.replace(" time", " v(a)") + "".join(ROWS), "time"),
    (HEADER + ROWS[0] + ROWS[2] + ROWS[1], "does not increase"),
    (HEADER + ROWS[1] + ROWS[1] + ROWS[0] + ROWS[2], "does not increase"),
])
def test_bad_file_fails(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(write(tmp_path, text), ["ph1e", "mag"])


def test_equal_times_keep_the_later_row(tmp_path):
    later = " 1.00000000e-09  0.50000000e+00  1.70000000e+00 \n"
    time, vectors = read_wrdata(write(tmp_path, HEADER + ROWS[0] + ROWS[1] + later + ROWS[2]), ["ph1e", "mag"])
    assert time.tolist() == [0, 1e-9, 2.5e-9]
    assert vectors["ph1e"].tolist() == [1.8, 0.5, 1.8]
    assert vectors["mag"].tolist() == [0, 1.7, 0.9]


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        read_wrdata(str(tmp_path / "absent.txt"), ["ph1e"])


def test_ambiguous_name_fails(tmp_path):
    header = " time v(xdut.mag1) v(xdut.mag2) \n"
    with pytest.raises(WaveformError, match="ambiguous"):
        read_wrdata(write(tmp_path, header + "".join(ROWS)), ["mag"])


def test_exact_name_wins_over_longer_names(tmp_path):
    header = " time v(magb) v(xdut.mag) \n"
    _, vectors = read_wrdata(write(tmp_path, header + "".join(ROWS)), ["mag"])
    assert vectors["mag"].tolist() == [0, 1.8, 0.9]


def test_crossings_by_direction():
    time = np.array([0, 1, 3, 4, 8, 9.0])
    values = np.array([0, 0, 2, 2, 0, 0.0])
    assert crossings(time, values, 0.5, "rising") == pytest.approx([1.5])
    assert crossings(time, values, 0.5, "falling") == pytest.approx([7.0])
    assert crossings(time, -values, -0.5, "falling") == pytest.approx([1.5])


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0, 2, 3.0])
    values = np.array([0, 4, -2.0])
    assert sample(time, values, [0.5, 2.5]).tolist() == [1.0, 1.0]
    with pytest.raises(WaveformError):
        sample(time, values, [3.5])
