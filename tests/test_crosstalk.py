import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import crosstalk  # noqa: E402


def test_one_mv_of_span_gives_the_first_order_correlation():
    assert crosstalk.spurious_correlation(1e-3) == pytest.approx(crosstalk.first_order(1e-3), rel=0.03)
    assert crosstalk.first_order(1e-3) == pytest.approx(-0.00532, rel=0.01)


def test_correlation_follows_the_shift_in_both_directions():
    small = crosstalk.spurious_correlation(0.2e-3)
    large = crosstalk.spurious_correlation(0.8e-3)
    assert large == pytest.approx(4 * small, rel=0.1)
    assert crosstalk.spurious_correlation(-0.5e-3) == pytest.approx(-crosstalk.spurious_correlation(0.5e-3), rel=0.1)
    assert crosstalk.spurious_correlation(0.0) == 0.0


def test_span_crosstalk_is_read_from_each_corner(tmp_path):
    for corner, value in zip(crosstalk.CORNERS, ("0.08", "0.05", "0.12")):
        folder = tmp_path / "array_decisions" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"errors = 0\ncrosstalk_span_mv = {value}\n")
    assert crosstalk.corner_shift(tmp_path, "ff_hot") == pytest.approx(0.12e-3)


def test_missing_or_garbled_run_fails(tmp_path, capsys):
    assert crosstalk.main(["--runs", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    for corner in crosstalk.CORNERS:
        folder = tmp_path / "array_decisions" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("crosstalk_span_mv = 0.0x8\n")
    assert crosstalk.main(["--runs", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err
