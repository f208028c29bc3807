"""Tests of the parallel-finger merge"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_parallel  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "merge")


def devices(path):
    with open(path) as netlist:
        return [line.split() for line in netlist if line.startswith("X")]


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def test_fingers_known_answer(tmp_path):
    out = tmp_path / "merged.spice"
    merge_parallel.main(["merge", os.path.join(CASES, "fingers.spice"), str(out)])
    rows = devices(out)
    # merged devices are named by type and nets, X4 shares X1's nets at another length
    assert [row[0] for row in rows] == ["Xn_G_A_B", "Xn_G_A_B_2", "X5"]
    merged = params(rows[0])
    assert rows[0][1:5] == ["A", "G", "B", "VSS"]
    assert merged["ng"] == "3"
    assert float(merged["w"]) == pytest.approx(1.5e-6)
    # X2 is drawn B to A, so its source area counts on the drain side
    assert float(merged["ad"]) == pytest.approx((10 + 40 + 50) * 1e-15)
    assert float(merged["as"]) == pytest.approx((20 + 30 + 60) * 1e-15)
    assert float(merged["pd"]) == pytest.approx(10e-6)
    lone = params(rows[1])
    assert lone["ng"] == "1" and lone["l"] == "2u"
    text = out.read_text()
    assert "C1 A VSS 1.5e-15" in text and "X5 A B VSS rhigh" in text


def test_value_scales():
    assert merge_parallel.value("57f") == pytest.approx(57e-15)
    assert merge_parallel.value("0.3u") == pytest.approx(0.3e-6)
    assert merge_parallel.value("2") == 2.0
    with pytest.raises(ValueError):
        merge_parallel.value("3x")


def test_garbled_line_fails(tmp_path):
    with pytest.raises(ValueError):
        merge_parallel.main(["merge", os.path.join(CASES, "garbled.spice"), str(tmp_path / "out.spice")])


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_parallel.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_netlist_without_subckt_fails(tmp_path):
    source = tmp_path / "flat.spice"
    source.write_text("X1 A G B VSS sg13_lv_nmos w=1u l=1u ad=1f as=1f pd=1u ps=1u\n")
    with pytest.raises(SystemExit):
        merge_parallel.main(["merge", str(source), str(tmp_path / "out.spice")])
