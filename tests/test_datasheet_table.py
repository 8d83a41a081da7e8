"""The datasheet's specification table from signoff's values"""

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_table as dt  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet_table")


def test_values_by_corner():
    lines = dt.table(dt.read_values(os.path.join(CASES, "values.csv")))
    gain = next(line for line in lines if "| pd_gain |" in line)
    assert "| 0.2307 | 0.2138 | 0.206 | 0.2377 | V/rad | schematic |" in gain
    residual = next(line for line in lines if "| residual |" in line)
    # Two runs at tt, least to greatest in either order of the file; fast alone; no slow or cold
    assert "| -0.145 to 2.061 (2 values) |  |  | 0.5 |" in residual
    offset = next(line for line in lines if "| pd_offset |" in line)
    assert "-2.094 to 1.838 (2 values)" in offset


def test_rows_keep_the_datasheet_order():
    lines = dt.table(dt.read_values(os.path.join(CASES, "values.csv")))
    names = [line.split("|")[2].strip() for line in lines[2:]]
    assert names == ["residual", "pd_gain", "pd_offset"]


def test_doc_section_is_replaced(tmp_path):
    doc = tmp_path / "doc.md"
    shutil.copy(os.path.join(CASES, "doc.md"), doc)
    assert dt.main([str(doc), "--run", "the run of abc1234", os.path.join(CASES, "values.csv")]) == 0
    text = doc.read_text()
    assert "STALE LINE" not in text and "before" in text and "after" in text
    assert "Values from the run of abc1234." in text and "| pd_gain |" in text


@pytest.mark.parametrize("name,match", [("garbled.csv", "not a number"), ("unknown_row.csv", "does not describe"),
                                        ("missing.csv", "cannot read")])
def test_bad_values_fail(name, match):
    with pytest.raises(dt.TableError, match=match):
        dt.table(dt.read_values(os.path.join(CASES, name)))


def test_doc_without_markers_fails(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("no markers\n")
    with pytest.raises(dt.TableError, match="needs one"):
        dt.write(str(doc), ["x"], "run")


def test_a_row_in_two_files_must_agree(tmp_path):
    path = os.path.join(CASES, "values.csv")
    assert dt.merge([path, path]) == dt.read_values(path)
    other = tmp_path / "other.csv"
    other.write_text("row,where,value,unit,netlist\npd_gain,tt,0.5,V/rad,schematic\n")
    with pytest.raises(dt.TableError, match="differs"):
        dt.merge([path, str(other)])
