#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# limits_tables.py  Drift and load-range tables from signoff sim folders
# ---------------------------------------------------------------------------
"""usage: python3 bench/limits_tables.py drift|load FOLDER [FOLDER ...]

Every run folder under FOLDER/spec/BENCH must hold its figures, or the script
stops with an error naming the run."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet_curves  # noqa: E402
import measure  # noqa: E402

ENABLE_S   = 1e-6
SETTLE_S   = 100e-6
SWING_V    = (0.4, 0.7)
DRIVE_UW   = 100
FREEZE_US  = 70
CLOCK_MHZ  = (24.9, 25.1)

HEADER = re.compile(r"^\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C")
PARAM  = re.compile(r"^\.param (\w+)=(\S+)$")


class TableError(Exception):
    pass


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def runs(folders, bench):
    found = []
    for folder in folders:
        found += sorted(path for path in Path(folder, "spec", bench).glob("*") if path.is_dir())
    if not found:
        raise TableError(f"no {bench} runs under {', '.join(map(str, folders))}")
    return found


def conditions(run):
    deck = run / "run.sp"
    if not deck.is_file():
        raise TableError(f"{run}: no run.sp")
    process = vdd = temp = None
    params = {}
    for line in deck.read_text().splitlines():
        header = HEADER.match(line)
        if header and process is None:
            process, vdd, temp = header.group(1), float(header.group(2)), float(header.group(3))
        param = PARAM.match(line)
        if param:
            params[param.group(1)] = param.group(2)
    if process is None:
        raise TableError(f"{deck}: no '* run at' line")
    return process, vdd, temp, params


def printed(run):
    try:
        return datasheet_curves.read_figures(run / "run.log")
    except datasheet_curves.MissingFigure as error:
        raise TableError(str(error)) from None


def need(figures, name, run):
    if name not in figures:
        raise TableError(f"{run}: no {name} in run.log")
    return figures[name]


# ---------------------------------------------------------------------------
# Full-code phase
# ---------------------------------------------------------------------------

def full_code_phase(time, codes, xin):
    """End of the full-code phase after enable, and the largest XIN
    peak-to-peak in any one cycle before it."""
    end = measure.full_code_end(time, codes, ENABLE_S)
    cycles = {}
    for t, value in zip(time, xin):
        if ENABLE_S <= t < end:
            slot = int((t - ENABLE_S) / measure.PERIOD)
            low, high = cycles.get(slot, (value, value))
            cycles[slot] = (min(low, value), max(high, value))
    if not cycles:
        raise measure.MeasureError("no samples in the full-code phase")
    return end, max(high - low for low, high in cycles.values())


def start_time(time, xin):
    try:
        return (measure.first_time_pp_above(time, xin, 0.7, measure.PERIOD, ENABLE_S) - ENABLE_S) * 1e6
    except measure.MeasureError:
        return None


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def drift(folders):
    print("run                                   process  vdd_v  temp_c  code  xin_pp_v  drive_uw  swing")
    for run in runs(folders, "frozen_code"):
        process, vdd, temp, params = conditions(run)
        figures = printed(run)
        code = need(figures, "code", run)
        if "code" in params and int(float(params["code"])) != int(code):
            raise TableError(f"{run}: pins read code {code:g}, deck set {params['code']}")
        swing = need(figures, "xin_pp_v", run)
        verdict = "inside" if SWING_V[0] <= swing <= SWING_V[1] else "OUTSIDE"
        print(f"{run.name:38s} {process:7s} {vdd:5.2f} {temp:6.0f} {code:4.0f} "
              f"{swing:9.3f} {need(figures, 'drive_uw', run):9.1f}  {verdict}")


def load(folders):
    print("run                      load_pf  code  xin_pp_v  drive_uw  peak_uw  freeze_us  clk_mhz"
          "  full_code_us  full_code_pp_v  xin_start_us  verdict")
    for run in runs(folders, "calibrate"):
        _, vdd, _, params = conditions(run)
        data = measure.read_wrdata(run / "calibrate.dat")
        figures = measure.report_calibrate(data, vdd, ENABLE_S, SETTLE_S)
        time = data["time"]
        peak = figures["peak_drive_uw"]
        codes = measure.column(data, "code")
        if "load_pf" not in params:
            raise TableError(f"{run}: no load_pf in run.sp")
        misses = []
        if not SWING_V[0] <= figures["xin_pp_v"] <= SWING_V[1]:
            misses.append("swing")
        if figures["drive_uw"] > DRIVE_UW:
            misses.append("drive")
        if peak > DRIVE_UW:
            misses.append("peak drive")
        if figures["freeze_us"] > FREEZE_US:
            misses.append("freeze")
        if not CLOCK_MHZ[0] <= figures["clk_mhz"] <= CLOCK_MHZ[1]:
            misses.append("clock")
        verdict = "met" if not misses else "missed " + ", ".join(misses)
        xin = measure.column(data, "v(xin)")
        end, full_swing = full_code_phase(time, codes, xin)
        start = start_time(time, xin)
        start_text = "never" if start is None else f"{start:.2f}"
        print(f"{run.name:24s} {float(params['load_pf']):7.1f} "
              f"{codes[-1]:4.0f} {figures['xin_pp_v']:9.3f} {figures['drive_uw']:9.1f} "
              f"{peak:8.1f} {figures['freeze_us']:10.1f} {figures['clk_mhz']:8.3f} "
              f"{(end - ENABLE_S) * 1e6:13.2f} {full_swing:15.3f} {start_text:>13s}  {verdict}")


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in ("drift", "load"):
        raise TableError(__doc__.strip().splitlines()[0])
    if arguments[0] == "drift":
        drift(arguments[1:])
    else:
        load(arguments[1:])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TableError, measure.MeasureError, OSError, ValueError) as error:
        print(f"limits_tables: {error}", file=sys.stderr)
        sys.exit(1)
