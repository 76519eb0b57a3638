import glob
import io
import os
import re

import pytest
from docutils.core import publish_doctree
from docutils.utils import SystemMessage

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOCUMENTS = sorted(glob.glob(os.path.join(ROOT, "doc", "*.rst")))


def build(text, path="<text>"):
    return publish_doctree(text, source_path=path, settings_overrides={
        "halt_level": 2, "report_level": 2, "warning_stream": io.StringIO()})


def test_documents_found():
    assert [os.path.basename(path) for path in DOCUMENTS] == ["datasheet.rst", "design_notes.rst",
                                                              "design_review.rst"]


@pytest.mark.parametrize("path", DOCUMENTS, ids=os.path.basename)
def test_builds_without_warnings(path):
    with open(path) as handle:
        build(handle.read(), path)


@pytest.mark.parametrize("path", DOCUMENTS, ids=os.path.basename)
def test_figures_exist(path):
    with open(path) as handle:
        names = re.findall(r"^\.\. (?:figure|image):: (\S+)$", handle.read(), re.M)
    missing = [name for name in names if not os.path.isfile(os.path.join(os.path.dirname(path), name))]
    assert not missing


def test_warning_fails():
    with pytest.raises(SystemMessage):
        build("- item\nunindented text\n")
