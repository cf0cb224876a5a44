# ---------------------------------------------------------------------------
# test_antenna.py  Violation count of the kit antenna report
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import antenna  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def test_clean_report_counts_zero():
    assert antenna.count(case("antenna_clean.lyrdb")) == (0, {})


@pytest.mark.parametrize("name", ["antenna_two.lyrdb", "antenna_two_reversed.lyrdb"])
def test_two_rules_in_either_order(name):
    total, per_rule = antenna.count(case(name))
    assert total == 2
    assert per_rule == {"Ant.a": 1, "Ant.b_Metal1": 1}


def test_garbled_report_fails():
    with pytest.raises(antenna.AntennaError):
        antenna.count(case("antenna_garbled.lyrdb"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError):
        antenna.count(str(tmp_path / "absent.lyrdb"))


def test_report_of_another_deck_fails(tmp_path):
    text = open(case("antenna_two.lyrdb")).read().replace("antenna.drc", "density.drc")
    path = tmp_path / "density.lyrdb"
    path.write_text(text)
    with pytest.raises(antenna.AntennaError):
        antenna.count(str(path))


def test_missing_gds_exits_non_zero(tmp_path):
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "layout", "antenna.py"), str(tmp_path / "absent.gds"),
         "--topcell", "core", "--run-dir", str(tmp_path / "run")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "antenna_violations" not in result.stdout
