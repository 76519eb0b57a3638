import json
import re
import sys
from pathlib import Path

STAGE = Path("sky130hd", "agc_monitor", "base")
CORNERS = ("slow", "fast")
DESIGN_FIGURES = ("cells", "cell_area_um2", "core_area_um2", "utilization_pct")
FIGURE = re.compile(r"(\w+) = (-?\d+(?:\.\d+)?)")
VIOLATION = re.compile(r"violation type: \S.*")
VIOLATION_DETAIL = re.compile(r"\tsrcs:.*|\tbbox = \(.+\) - \(.+\) on Layer \S+")

# a slack this large means that nothing was constrained
SLACK_LIMIT_NS = 1000.0


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def drc_violations(path):
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if VIOLATION.fullmatch(line):
            count += 1
        elif not (count and VIOLATION_DETAIL.fullmatch(line)):
            raise ReportError(f"{path}:{number}: can't parse {line!r}")
    return count


def antenna_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    value = metrics.get("detailedroute__antenna__violating__nets") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"{path}: no count of antenna violations")
    return value


def corner_figures(path, names):
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = FIGURE.fullmatch(line)
        if not match or match[1] in found:
            raise ReportError(f"{path}:{number}: can't parse {line!r}")
        found[match[1]] = match[2]
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(float(found[name])) >= SLACK_LIMIT_NS:
            raise ReportError(f"{path}: {name} = {found[name]}, so no path was timed")
    return found


def figures(work):
    drc = drc_violations(work / "reports" / STAGE / "5_route_drc.rpt")
    antennas = antenna_violations(work / "logs" / STAGE / "5_2_route.json")
    corners = {}
    for corner in CORNERS:
        names = ("setup_slack_ns", "hold_slack_ns") + (DESIGN_FIGURES if corner == "slow" else ())
        corners[corner] = corner_figures(work / "timing" / f"{corner}.rpt", names)

    def worst(name):
        return min((corners[corner][name] for corner in CORNERS), key=float)

    lines = [
        ("setup_slack_ns", worst("setup_slack_ns")),
        ("hold_slack_ns", worst("hold_slack_ns")),
        ("route_violations", drc + antennas),
    ]
    for corner in CORNERS:
        lines.append((f"setup_slack_{corner}_ns", corners[corner]["setup_slack_ns"]))
        lines.append((f"hold_slack_{corner}_ns", corners[corner]["hold_slack_ns"]))
    lines += [("drc_violations", drc), ("antenna_violations", antennas)]
    lines += [(name, corners["slow"][name]) for name in DESIGN_FIGURES]
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORKDIR", file=sys.stderr)
        return 2
    try:
        lines = figures(Path(argv[1]))
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
