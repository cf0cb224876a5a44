# ---------------------------------------------------------------------------
# test_rules.py  Known-answer tests of the layout rule script
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402

NARROW = 0.20


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
def write_gds(path, boxes):
    """boxes: (layer name, x0, y0, x1, y1) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, x0, y0, x1, y1 in boxes:
        index = layout.layer(*rules.LAYERS[name])
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def run_script(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def pair(layer, width, space, run, wide_first, vertical):
    """A wide line and a narrow neighbour, facing along the run."""
    length = run + 4.0
    wide = (0.0, 0.0, width, length)
    offset = 2.0
    if wide_first:
        narrow = (width + space, offset, width + space + NARROW, offset + run)
    else:
        narrow = (0.0, offset, NARROW, offset + run)
        wide = (NARROW + space, 0.0, NARROW + space + width, length)
    boxes = [wide, narrow]
    if vertical:
        boxes = [(y0, x0, y1, x1) for x0, y0, x1, y1 in boxes]
    return [(layer, *box) for box in boxes]


def count(path, layer, rule):
    layout, cell = rules.load(path, "")
    metal = rules.region(layout, cell, layer, True)
    width, run, space = rule
    return rules.wide_space(metal, width, run, space, layout.dbu)


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------
CASES = [(layer, rule) for layer, rule_list in rules.WIDE_RULES.items() for rule in rule_list]
ORDERS = [(True, False), (False, False), (True, True), (False, True)]


@pytest.mark.parametrize("layer,rule", CASES)
@pytest.mark.parametrize("wide_first,vertical", ORDERS)
def test_space_just_inside(tmp_path, layer, rule, wide_first, vertical):
    width, run, space = rule
    path = write_gds(tmp_path / "a.gds",
                     pair(layer, width + 0.01, space - 0.01, run + 0.5, wide_first, vertical))
    assert count(path, layer, rule) == 1


@pytest.mark.parametrize("layer,rule", CASES)
@pytest.mark.parametrize("wide_first,vertical", ORDERS)
def test_space_met(tmp_path, layer, rule, wide_first, vertical):
    width, run, space = rule
    path = write_gds(tmp_path / "a.gds",
                     pair(layer, width + 0.01, space, run + 0.5, wide_first, vertical))
    assert count(path, layer, rule) == 0


@pytest.mark.parametrize("layer,rule", CASES)
@pytest.mark.parametrize("wide_first,vertical", ORDERS)
def test_line_not_wide(tmp_path, layer, rule, wide_first, vertical):
    width, run, space = rule
    path = write_gds(tmp_path / "a.gds",
                     pair(layer, width, space - 0.01, run + 0.5, wide_first, vertical))
    assert count(path, layer, rule) == 0


@pytest.mark.parametrize("layer,rule", CASES)
@pytest.mark.parametrize("wide_first,vertical", ORDERS)
def test_run_too_short(tmp_path, layer, rule, wide_first, vertical):
    width, run, space = rule
    path = write_gds(tmp_path / "a.gds",
                     pair(layer, width + 0.01, space - 0.01, run, wide_first, vertical))
    assert count(path, layer, rule) == 0


def test_run_along_narrow_tail(tmp_path):
    # a wide stub with a long narrow tail beside the neighbour: only 0.5 um of
    # the run lies along the wide part
    boxes = [("Metal2", 0.0, 0.0, 0.5, 0.5), ("Metal2", 0.0, 0.5, NARROW, 5.0),
             ("Metal2", 0.5 + 0.22, -1.0, 0.5 + 0.22 + NARROW, 5.0)]
    path = write_gds(tmp_path / "a.gds", boxes)
    assert count(path, "Metal2", rules.WIDE_RULES["Metal2"][0]) == 0


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
def lu_b_boxes(distance, tie_first):
    """An N+ square whose far edge lies the distance away from a tie."""
    n_plus = [("Activ", 0.0, 0.0, 1.0, 1.0)]
    gap = distance - 1.0
    x = -gap - 1.0 if tie_first else 1.0 + gap
    tie = [("Activ", x, 0.0, x + 1.0, 1.0), ("pSD", x - 0.03, -0.03, x + 1.03, 1.03)]
    return tie + n_plus if tie_first else n_plus + tie


def lu_b(path):
    layout, cell = rules.load(path, "")
    return rules.lu_b(layout, cell)


@pytest.mark.parametrize("tie_first", [True, False])
def test_lu_b_within_reach(tmp_path, tie_first):
    path = write_gds(tmp_path / "a.gds", lu_b_boxes(19.9, tie_first))
    assert lu_b(path) == 0


@pytest.mark.parametrize("tie_first", [True, False])
def test_lu_b_out_of_reach(tmp_path, tie_first):
    path = write_gds(tmp_path / "a.gds", lu_b_boxes(20.1, tie_first))
    assert lu_b(path) == 1


def test_lu_b_in_well_is_exempt(tmp_path):
    boxes = lu_b_boxes(30.0, True) + [("NWell", -0.5, -0.5, 1.5, 1.5)]
    path = write_gds(tmp_path / "a.gds", boxes)
    assert lu_b(path) == 0


def test_lu_b_well_tie_is_no_substrate_tie(tmp_path):
    # P+ inside a well does not tie the substrate
    boxes = lu_b_boxes(30.0, True) + [("Activ", 5.0, 0.0, 6.0, 1.0),
                                      ("pSD", 4.97, -0.03, 6.03, 1.03),
                                      ("NWell", 4.0, -1.0, 7.0, 2.0)]
    path = write_gds(tmp_path / "a.gds", boxes)
    assert lu_b(path) == 1


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def full_boxes():
    boxes = lu_b_boxes(5.0, True)
    for index, layer in enumerate(rules.WIDE_RULES):
        boxes.append((layer, 0.0, 10.0 + index, 20.0, 10.5 + index))
    return boxes


def test_clean_layout_prints_zero(tmp_path):
    result = run_script(write_gds(tmp_path / "a.gds", full_boxes()))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["lu_b_violations"] == "0"
    assert figures["wide_space_violations"] == "0"


def test_violation_is_counted(tmp_path):
    boxes = full_boxes() + pair("Metal3", 0.5, 0.2, 2.0, True, False)
    result = run_script(write_gds(tmp_path / "a.gds", boxes))
    assert result.returncode == 0, result.stderr
    assert "m3_space_violations = 1" in result.stdout
    assert "wide_space_violations = 1" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = run_script(str(tmp_path / "missing.gds"))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run_script(str(path))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_absent_layer_fails(tmp_path):
    boxes = [box for box in full_boxes() if box[0] != "Metal4"]
    result = run_script(write_gds(tmp_path / "a.gds", boxes))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_absent_active_fails(tmp_path):
    boxes = [box for box in full_boxes() if box[0] not in ("Activ", "pSD")]
    result = run_script(write_gds(tmp_path / "a.gds", boxes))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_netlist_of_another_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\n.ends other\n")
    result = run_script(write_gds(tmp_path / "a.gds", full_boxes()), "--netlist", str(netlist))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_netlist_of_the_cell_passes(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text("* extracted\n.subckt top a b\n.ends top\n")
    result = run_script(write_gds(tmp_path / "a.gds", full_boxes()), "--netlist", str(netlist))
    assert result.returncode == 0, result.stderr
