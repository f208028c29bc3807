"""Tests of the levels tabulation: a known log, a signed current, a missing level, a missing log."""
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import levels_table  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_case(root, values):
    folder = os.path.join(root, "spec", "levels", "tt")
    os.makedirs(folder)
    with open(os.path.join(folder, "run.log"), "w") as log:
        for name, value in values.items():
            log.write(f"{name} = {value}\n")


def all_levels(start):
    return {name: start + 0.01 * index for index, (name, _) in enumerate(levels_table.LEVELS)}


def test_known_values_land_in_their_rows(tmp_path):
    a = tmp_path / "a"
    b = tmp_path / "b"
    write_case(str(a), all_levels(0.1))
    write_case(str(b), all_levels(0.5))
    text = levels_table.table([("A", levels_table.read_case(str(a))),
                               ("B", levels_table.read_case(str(b)))])
    lines = text.splitlines()
    row = lines.index("   * - VREF, preamp reference after its filter")
    assert lines[row + 1] == "     - 0.100"
    assert lines[row + 2] == "     - 0.500"
    row = lines.index("   * - VX, gain-stage reference")
    assert lines[row + 1] == "     - 0.120"
    assert lines[row + 2] == "     - 0.520"


def test_gate_current_keeps_its_sign(tmp_path):
    values = all_levels(0.1)
    values["gate_current_pa"] = -4.443
    values["i0_pa"] = 24.79
    write_case(str(tmp_path), values)
    text = levels_table.table([("A", levels_table.read_case(str(tmp_path)))])
    lines = text.splitlines()
    row = lines.index("   * - DC current through the feedback gate, OUT into IN (pA)")
    assert lines[row + 1] == "     - -4.443"
    row = lines.index("   * - I0, current of one replica finger (pA)")
    assert lines[row + 1] == "     - 24.790"


def test_missing_level_fails(tmp_path):
    values = all_levels(0.1)
    del values["follower_v"]
    write_case(str(tmp_path), values)
    with pytest.raises(MeasureError):
        levels_table.read_case(str(tmp_path))


def test_garbled_level_fails(tmp_path):
    write_case(str(tmp_path), all_levels(0.1))
    log = os.path.join(str(tmp_path), "spec", "levels", "tt", "run.log")
    with open(log, "a") as handle:
        handle.write("vref_v = nan\n")
    with pytest.raises(MeasureError):
        levels_table.read_case(str(tmp_path))


def test_missing_log_fails_the_command(tmp_path):
    script = os.path.join(HERE, "..", "benches", "levels_table.py")
    result = subprocess.run([sys.executable, script, f"tt={tmp_path}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
