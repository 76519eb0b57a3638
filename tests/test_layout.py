import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests/faults").glob("*.patch"))

# run in the Python that has klayout, which the test environment's own Python lacks
CELLS = """
import json, sys
import klayout.db as db
found = {}
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text.string)
    found[path] = {"top": top.name, "children": sorted(layout.cell(i).name for i in top.each_child_cell()),
                   "labels": sorted(labels)}
print(json.dumps(found))
"""


def python_with_klayout():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set; it names the Python that has the klayout module"
    return python


def ports(cell):
    text = (ROOT / f"cells/{cell}.spice").read_text()
    return set(re.search(rf"^\.subckt {cell} (.*)$", text, re.M).group(1).split())


def copy_of_project(folder):
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    return folder


def test_layout_writes_each_cell_with_its_ports(tmp_path):
    python = python_with_klayout()
    subprocess.run([python, str(ROOT / "layout/core.py"), str(tmp_path)], check=True)
    paths = [str(tmp_path / f"{cell}.gds") for cell in ("converter", "comparator", "core")]
    found = json.loads(subprocess.run([python, "-c", CELLS, *paths], check=True, capture_output=True,
                                      text=True).stdout)
    for path in paths:
        cell = Path(path).stem
        assert found[path]["top"] == cell
        assert set(found[path]["labels"]) == ports(cell)
    assert {"comparator", "converter"} <= set(found[paths[2]]["children"])


@pytest.mark.parametrize("patch", FAULTS, ids=[patch.stem for patch in FAULTS])
def test_fault_patch_applies_cleanly_to_a_copy(tmp_path, patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    copy = copy_of_project(tmp_path / "copy")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout and "offset" not in result.stdout, result.stdout


@pytest.mark.parametrize("patch", [patch for patch in FAULTS if "layout/core.py" in patch.read_text()],
                         ids=lambda patch: patch.stem)
def test_faulted_layout_still_builds(tmp_path, patch):
    # the fault must be caught by its check, not by a crash of the build
    copy = copy_of_project(tmp_path / "copy")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    subprocess.run([python_with_klayout(), "layout/core.py", "build/gds"], cwd=copy, check=True)
    assert (copy / "build/gds/converter.gds").stat().st_size > 0
