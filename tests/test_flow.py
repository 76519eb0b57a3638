import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "flow" / "figures.py"
STAGE = Path("sky130hd", "agc_monitor", "base")

DRC = """violation type: Short
\tsrcs: net:net56 net:clknet_3_4__leaf_clk
\tbbox = (32.2700, 72.1350) - (32.3600, 72.6600) on Layer met1
violation type: Metal Spacing
\tsrcs: net:history\\[0\\]\\[9\\]
\tbbox = (21.2450, 74.7600) - (21.5350, 74.8550) on Layer met1
"""

SLOW = """setup_slack_ns = 0.4160
hold_slack_ns = 0.6422
cells = 592
cell_area_um2 = 5749.3
core_area_um2 = 9774.4
utilization_pct = 58.8
"""

FAST = """setup_slack_ns = 6.5794
hold_slack_ns = 0.2813
cells = 592
cell_area_um2 = 5749.3
core_area_um2 = 9774.4
utilization_pct = 58.8
"""


def workdir(tmp_path, drc="", antennas=0, slow=SLOW, fast=FAST):
    reports = tmp_path / "reports" / STAGE
    logs = tmp_path / "logs" / STAGE
    timing = tmp_path / "timing"
    for folder in (reports, logs, timing):
        folder.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(drc)
    metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": antennas}
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    (timing / "slow.rpt").write_text(slow)
    (timing / "fast.rpt").write_text(fast)
    return tmp_path


def run(work):
    result = subprocess.run([sys.executable, str(FIGURES), str(work)], capture_output=True, text=True)
    return result.returncode, result.stdout


def printed(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines())


def test_clean_run_prints_the_worst_corner(tmp_path):
    status, stdout = run(workdir(tmp_path))
    assert status == 0
    lines = stdout.splitlines()
    assert lines[:3] == ["setup_slack_ns = 0.4160", "hold_slack_ns = 0.2813", "route_violations = 0"]
    figures = printed(stdout)
    assert figures["setup_slack_fast_ns"] == "6.5794"
    assert figures["hold_slack_slow_ns"] == "0.6422"
    assert figures["cells"] == "592"
    assert figures["utilization_pct"] == "58.8"


def test_violations_add_up(tmp_path):
    status, stdout = run(workdir(tmp_path, drc=DRC, antennas=3))
    assert status == 0
    figures = printed(stdout)
    assert (figures["drc_violations"], figures["antenna_violations"], figures["route_violations"]) == ("2", "3", "5")


def test_negative_slack_is_printed(tmp_path):
    slow = SLOW.replace("setup_slack_ns = 0.4160", "setup_slack_ns = -0.0510")
    status, stdout = run(workdir(tmp_path, slow=slow))
    assert status == 0
    assert printed(stdout)["setup_slack_ns"] == "-0.0510"


def garble(path):
    path.write_text(path.read_text().replace(" = ", " is ", 1))


def truncate(path):
    path.write_text(path.read_text().splitlines()[0] + "\n")


@pytest.mark.parametrize(
    "report",
    [
        Path("reports", STAGE, "5_route_drc.rpt"),
        Path("logs", STAGE, "5_2_route.json"),
        Path("timing", "slow.rpt"),
        Path("timing", "fast.rpt"),
    ],
)
def test_missing_report_prints_nothing(tmp_path, report):
    work = workdir(tmp_path, drc=DRC)
    (work / report).unlink()
    assert run(work) == (1, "")


@pytest.mark.parametrize("change", [garble, truncate])
@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_unreadable_corner_report_prints_nothing(tmp_path, change, corner):
    work = workdir(tmp_path)
    change(work / "timing" / f"{corner}.rpt")
    assert run(work) == (1, "")


@pytest.mark.parametrize(
    "text",
    [
        DRC.replace("violation type: Short", "violation: Short"),
        "\tbbox = (1.0, 1.0) - (2.0, 2.0) on Layer met1\n",
        "[ERROR DRT-0000] report cut short\n",
    ],
)
def test_unreadable_drc_report_prints_nothing(tmp_path, text):
    assert run(workdir(tmp_path, drc=text)) == (1, "")


def test_antenna_metrics_without_the_count_print_nothing(tmp_path):
    work = workdir(tmp_path)
    (work / "logs" / STAGE / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert run(work) == (1, "")


def test_untimed_design_prints_nothing(tmp_path):
    fast = FAST.replace("hold_slack_ns = 0.2813", "hold_slack_ns = 1000000000000000019884624838656.0000")
    assert run(workdir(tmp_path, fast=fast)) == (1, "")


def test_repeated_figure_prints_nothing(tmp_path):
    assert run(workdir(tmp_path, slow=SLOW + "setup_slack_ns = 0.9000\n")) == (1, "")
