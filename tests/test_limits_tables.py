# ---------------------------------------------------------------------------
# test_limits_tables.py  Known answers for the operating-limit tables
# ---------------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import limits_tables  # noqa: E402
import measure  # noqa: E402


def run_folder(root, bench, name, deck, log):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "run.log").write_text(log)
    return folder


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def test_conditions_and_figures(tmp_path):
    run = run_folder(tmp_path, "frozen_code", "ff_cold_code_16.0_temp_85.0",
                     "* run at ff, 1.08 V, 85 C, res bcs, cap bcs, hbt bcs\n.param code=16\n.param vdd=1.08\n",
                     "noise line\ncode = 16\nxin_pp_v = 0.394\n")
    assert limits_tables.runs([tmp_path], "frozen_code") == [run]
    assert limits_tables.conditions(run) == ("ff", 1.08, 85.0, {"code": "16", "vdd": "1.08"})
    figures = limits_tables.printed(run)
    assert figures == {"code": 16.0, "xin_pp_v": 0.394}
    with pytest.raises(limits_tables.TableError):
        limits_tables.need(figures, "drive_uw", run)


def test_cold_corner_header(tmp_path):
    run = run_folder(tmp_path, "frozen_code", "tt_temp_-40.0",
                     "* run at tt, 1.2 V, -40 C\n", "")
    assert limits_tables.conditions(run)[:3] == ("tt", 1.2, -40.0)


def test_missing_and_garbled(tmp_path):
    with pytest.raises(limits_tables.TableError):
        limits_tables.runs([tmp_path], "calibrate")
    run = run_folder(tmp_path, "calibrate", "tt", "no header\n", "xin_pp_v = nan?\n")
    with pytest.raises(limits_tables.TableError):
        limits_tables.conditions(run)
    with pytest.raises(limits_tables.TableError):
        limits_tables.printed(run)


# ---------------------------------------------------------------------------
# Full-code phase
# ---------------------------------------------------------------------------

def test_full_code_phase():
    step = 0.5e-9
    time = [index * step for index in range(int(20e-6 / step))]
    codes = [0 if t < 1e-6 else 63 if t < 12.6e-6 else 32 for t in time]
    xin = [0.3 + (0.5 if t < 12.6e-6 else 0.3) * (t / 20e-6) * math.sin(2 * math.pi * 25e6 * t)
           for t in time]
    end, swing = limits_tables.full_code_phase(time, codes, xin)
    assert end == pytest.approx(12.6e-6, abs=step)
    assert swing == pytest.approx(2 * 0.5 * 12.6 / 20, rel=0.01)


def test_full_code_never_left():
    time = [index * 1e-9 for index in range(3000)]
    with pytest.raises(measure.MeasureError):
        limits_tables.full_code_phase(time, [63] * len(time), [0.0] * len(time))
