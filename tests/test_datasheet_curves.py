# ---------------------------------------------------------------------------
# test_datasheet_curves.py  Run-log reading of the datasheet tables
# ---------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import datasheet_curves as curves  # noqa: E402


def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder / "run.log"


def sweep_folder(root, loads, corners=curves.CORNERS, scale=1.0):
    for corner in corners:
        for load in loads:
            value = scale * (500 - 10 * abs(load - 9)) + corners.index(corner)
            write_log(root / f"{corner}_load_pf_{load}", f"Index time\nnr_ohm = {value}\n")
    return root


# Known answers
def test_read_figures_known_answer(tmp_path):
    log = write_log(tmp_path, "noise line\nnr_ohm = 444.4\ntrip_v = 0.61\n")
    assert curves.read_figures(log) == {"nr_ohm": 444.4, "trip_v": 0.61}


def test_load_sweep_keeps_corner_and_load(tmp_path):
    sweep, loads = curves.load_sweep(sweep_folder(tmp_path, [6, 10, 18]))
    assert loads == [6.0, 10.0, 18.0]
    assert sweep["tt"][10.0] == pytest.approx(490.0)
    assert sweep["ff_cold"][6.0] == pytest.approx(473.0)
    assert sweep["ss_hot"][18.0] == pytest.approx(411.0)


def test_margin_cell_marks_low_margin():
    assert curves.margin_cell(4.9) == "4.9 (below 5)"
    assert curves.margin_cell(8.2) == "8.2"


# Missing or garbled input
def test_missing_log_fails(tmp_path):
    with pytest.raises(curves.MissingFigure):
        curves.read_figures(tmp_path / "run.log")


def test_garbled_figure_fails(tmp_path):
    log = write_log(tmp_path, "nr_ohm = abc\n")
    with pytest.raises(curves.MissingFigure):
        curves.read_figures(log)


def test_absent_figure_fails(tmp_path):
    log = write_log(tmp_path, "trip_v = 0.6\n")
    with pytest.raises(curves.MissingFigure):
        curves.figure(log, "nr_ohm")


def test_sweep_without_a_corner_fails(tmp_path):
    with pytest.raises(curves.MissingFigure):
        curves.load_sweep(sweep_folder(tmp_path, [6, 10], corners=["tt", "ss_hot", "ss_cold"]))


def test_sweep_without_nominal_load_fails(tmp_path):
    with pytest.raises(curves.MissingFigure):
        curves.load_sweep(sweep_folder(tmp_path, [6, 12]))
