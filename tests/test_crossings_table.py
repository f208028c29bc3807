"""Tests of the crossings table"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import crossings_table  # noqa: E402
from measure import MeasureError  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_case(folder, lines):
    os.makedirs(os.path.join(folder, "spec"), exist_ok=True)
    with open(os.path.join(folder, "spec", "table.md"), "w") as table:
        table.write(HEADER + "".join(line + "\n" for line in lines))


def test_worst_and_status_known_answer(tmp_path):
    write_case(tmp_path / "a", ["| loop margin | at least 60 | 58.2 | deg | x | 58.2 | 71 | missed on the schematic |",
                                "| settle | at most 20 | 3.1 | us | x | 0 | 3.1 | met on the schematic |"])
    rows = crossings_table.read_table(str(tmp_path / "a" / "spec" / "table.md"))
    assert rows[("loop margin", "at least 60", "deg")] == ("58.2", "missed")
    assert rows[("settle", "at most 20", "us")] == ("3.1", "met")


def test_columns_keep_case_order(tmp_path):
    write_case(tmp_path / "a", ["| settle | at most 20 | 3.1 | us | x | 0 | 3.1 | met on the schematic |"])
    write_case(tmp_path / "b", ["| settle | at most 20 | 25 | us | x | 0 | 25 | missed on the schematic |"])
    for order in (("a", "b"), ("b", "a")):
        cases = [(name, crossings_table.read_table(str(tmp_path / name / "spec" / "table.md"))) for name in order]
        text = crossings_table.table(cases)
        first = "3.1 met" if order[0] == "a" else "25 missed"
        second = "25 missed" if order[0] == "a" else "3.1 met"
        assert text.index(first) < text.index(second)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        crossings_table.read_table(str(tmp_path / "none" / "table.md"))


def test_garbled_line_fails(tmp_path):
    write_case(tmp_path / "a", ["| settle | at most 20 | 3.1 | us |"])
    with pytest.raises(MeasureError):
        crossings_table.read_table(str(tmp_path / "a" / "spec" / "table.md"))


def test_wrong_header_fails(tmp_path):
    os.makedirs(tmp_path / "spec")
    (tmp_path / "spec" / "table.md").write_text("| Row | Value |\n|---|---|\n| a | 1 |\n")
    assert crossings_table.main([f"x={tmp_path}"]) == 1
