"""Tests of layout/merge_parallel.py on small netlists written here."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merge_parallel  # noqa: E402

NETLIST = """\
* test cell
.subckt cell A Y VDD VSS
X1 Y A VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u
X2 VSS A Y VSS sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=1u l=0.13u
X3 Y A VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X4 VDD VDD VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X5 Y A VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X6 A VSS rppd l=2u w=1u b=0
C1 A Y 1e-15
.ends cell
"""


def mos_lines(lines):
    return [line.split() for line in lines if "sg13_lv_" in line]


def params(fields):
    return dict(field.split("=", 1) for field in fields[6:])


def test_parallel_fingers_merge_with_mean_areas():
    out, summary = merge_parallel.merge(NETLIST.splitlines(keepends=True))
    assert summary == {"mos_in": 5, "mos_out": 3, "dummies": 1}
    merged = [f for f in mos_lines(out) if params(f).get("m") == "2"]
    assert len(merged) == 1
    fields = merged[0]
    # drain on the lower-named net for both fingers: VSS
    assert fields[1:5] == ["VSS", "A", "Y", "VSS"]
    p = params(fields)
    # X1 has its VSS side as source (2p), X2 as drain (3p): mean 2.5p
    assert float(p["ad"]) == pytest.approx(2.5e-12)
    assert float(p["as"]) == pytest.approx(1e-12)
    assert float(p["pd"]) == pytest.approx(7e-6)
    assert float(p["ps"]) == pytest.approx(4e-6)


def test_other_widths_stay_apart():
    out, _ = merge_parallel.merge(NETLIST.splitlines(keepends=True))
    widths = sorted(params(f)["w"] for f in mos_lines(out) if f[5] == "sg13_lv_nmos")
    assert widths == ["1u", "2u"]


def test_shorted_dummy_left_out_and_other_lines_kept():
    out, _ = merge_parallel.merge(NETLIST.splitlines(keepends=True))
    text = "".join(out)
    assert "X4 " not in text
    assert "X6 A VSS rppd" in text
    assert "C1 A Y 1e-15" in text
    assert out[-1].startswith(".ends")


def test_device_with_m_is_refused():
    lines = NETLIST.replace("w=2u l=0.13u\nX6", "w=2u l=0.13u m=2\nX6").splitlines(keepends=True)
    with pytest.raises(ValueError):
        merge_parallel.merge(lines)


def test_unparsed_parameter_is_refused():
    lines = NETLIST.replace("w=2u l=0.13u\nX6", "w=2u l=0.13u junk\nX6").splitlines(keepends=True)
    with pytest.raises(ValueError):
        merge_parallel.merge(lines)


def test_netlist_without_mos_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell A VSS\nR1 A VSS 1k\n.ends cell\n")
    assert merge_parallel.main(["merge_parallel.py", str(source), str(tmp_path / "out.spice")]) == 1
