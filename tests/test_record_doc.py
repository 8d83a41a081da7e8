"""Record doc writer tests"""

import datetime
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import record_doc  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "record_doc")
COMMAND = "signoff sim records/crossings.toml bank comp --samples 0 -j 2 --out /tmp/rec/crossings --corner ff_wcs"


def write(tmp_path, case, code, values=True):
    doc = tmp_path / "record.md"
    doc.write_text("the record before\n")
    argv = ["--runs", os.path.join(CASES, case), "--exit", str(code), "--command", COMMAND,
            "--commit", "abc1234, tree dirty", "--title", "Corner crossings", "--target", "crossings",
            "--note", "A note.", str(doc)] + ["--values"] * values
    return doc, argv


def test_missed_row_is_copied(tmp_path):
    doc, argv = write(tmp_path, "missed", 1)
    assert record_doc.main(argv) == 0
    with open(os.path.join(CASES, "missed", "expected.md")) as fh:
        expected = fh.read().replace("DATE", datetime.date.today().isoformat())
    assert doc.read_text() == expected


def test_met_without_values(tmp_path):
    doc, argv = write(tmp_path, "stretch_only", 0, values=False)
    assert record_doc.main(argv) == 0
    text = doc.read_text()
    assert "signoff sim exited 0: every row that gates was met" in text
    assert "## Each value" not in text
    with open(os.path.join(CASES, "stretch_only", "spec", "table.md")) as fh:
        assert fh.read() in text


@pytest.mark.parametrize("case, code, words", [
    ("missing", 1, "wrote no table"),
    ("garbled", 1, "does not begin with signoff's header"),
    ("short_row", 1, "a line has 7 cells"),
    ("bad_values", 1, "lacks the columns"),
    ("not_measured", 1, "measured no value for: smallest input resolved"),
    ("stretch_only", 1, "shows no row missed"),
    ("missed", 2, "exited 2"),
    ("missed", -15, "exited -15"),
])
def test_refused_and_doc_left(tmp_path, case, code, words):
    doc, argv = write(tmp_path, case, code)
    with pytest.raises(record_doc.RecordError, match=words):
        record_doc.main(argv)
    assert doc.read_text() == "the record before\n"


def test_escaped_bar_stays_in_its_cell():
    assert record_doc.cells(r"| a \| b | c |") == [r"a \| b", "c"]
