import io
from pathlib import Path

import docutils.core
import pytest

DOCS = sorted((Path(__file__).resolve().parents[1] / "doc").glob("*.rst"))


def test_there_are_documents():
    assert len(DOCS) >= 4


@pytest.mark.parametrize("path", DOCS, ids=[path.name for path in DOCS])
def test_document_builds_without_warnings(path):
    messages = io.StringIO()
    docutils.core.publish_doctree(path.read_text(), source_path=str(path),
                                  settings_overrides={"warning_stream": messages, "report_level": 2,
                                                      "halt_level": 5})
    assert messages.getvalue() == ""


def test_a_broken_table_is_caught(tmp_path):
    broken = "Title\n=====\n\n===  ===\na    b\n===  ===\nlong  c\n===  ===\n"
    messages = io.StringIO()
    docutils.core.publish_doctree(broken, settings_overrides={"warning_stream": messages, "report_level": 2,
                                                             "halt_level": 5})
    assert "ERROR" in messages.getvalue() or "WARNING" in messages.getvalue()
