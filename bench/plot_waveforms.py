#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_waveforms.py  Datasheet calibration and start-up waveforms
# ---------------------------------------------------------------------------
"""Stamp a run with its command and commit, and plot its waveforms.

usage: python3 bench/plot_waveforms.py stamp FILE COMMAND ...
       python3 bench/plot_waveforms.py plot CALIBRATE_RUN STARTUP_RUN IMAGE_DIR

The stamp is taken before the run starts, because signoff empties its output
folder, and is moved into the run folder as run_record.txt once the run has
ended. A folder left by .ci/run needs the same: stamp with the command
.ci/run before the run and move the file into build/signoff/aurvex after it.
"""

import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet_curves  # noqa: E402
import measure  # noqa: E402
import plot_calibrate  # noqa: E402

CORNERS   = ["tt", "ss_hot", "ss_cold", "ff_cold"]
RECORD    = "run_record.txt"
ENABLE_US = 1.0

# signoff heads an extracted cell in a run's cells.spice with this line
EXTRACTED_CORE = re.compile(r"^\* core, extracted by ", re.M)


class PlotError(Exception):
    pass


# ---------------------------------------------------------------------------
# Run records
# ---------------------------------------------------------------------------

def git(*arguments):
    result = subprocess.run(["git", *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def stamp(path, command):
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(
        f"command = {' '.join(command)}\n"
        f"commit  = {commit}\n"
        f"tree    = {'uncommitted changes' if changed else 'clean'}\n"
        f"started = {when}\n")


def read_record(run):
    path = Path(run) / RECORD
    if not path.is_file():
        raise PlotError(f"{run}: no {RECORD}, so the run's command and commit are unknown")
    record = {}
    for line in path.read_text().splitlines():
        name, separator, value = line.partition("=")
        if not separator:
            raise PlotError(f"{path}: unparsed line '{line}'")
        record[name.strip()] = value.strip()
    for name in ("command", "commit", "tree"):
        if not record.get(name):
            raise PlotError(f"{path}: no {name}")
    return record


def core_view(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{folder}: no cells.spice, so the core's view is unknown")
    if EXTRACTED_CORE.search(cells.read_text()):
        return "core simulated from its extracted layout (capacitance only), other blocks from their schematics"
    return "core simulated from its schematic"


def caption(record, folder, bench):
    tree = "" if record["tree"] == "clean" else ", with uncommitted changes"
    return (f"{bench} bench, {core_view(folder)}. XIN is drawn as its range over each "
            f"40 ns cycle{', IDD as its mean over each cycle' if bench == 'Calibrate' else ''}. "
            f"Run: {record['command']} on commit {record['commit']}{tree}.")


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def point(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    data = folder / f"{bench}.dat"
    if not data.is_file():
        raise PlotError(f"{data}: no waveform file")
    return folder, measure.read_wrdata(str(data))


def run_figure(folder, name):
    """A figure printed by the deck (run.log) or by its post script (post.log)."""
    for log in (folder / "run.log", folder / "post.log"):
        if log.is_file():
            figures = datasheet_curves.read_figures(log)
            if name in figures:
                return figures[name]
    raise PlotError(f"{folder}: no {name} in run.log or post.log")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def draw_calibrate(run, image):
    record = read_record(run)
    folder, data = point(run, "calibrate", "tt")
    freeze_us = run_figure(folder, "freeze_us")
    peak_us = run_figure(folder, "peak_drive_us")
    peak_uw = run_figure(folder, "peak_drive_uw")
    title = f"Calibration at tt, Q 400: code {run_figure(folder, 'code'):.0f} frozen {freeze_us:.1f} us after enable"
    marks = [(ENABLE_US + peak_us, f"peak drive {peak_uw:.1f} uW"), (ENABLE_US + freeze_us, "freeze")]
    plot_calibrate.plot(data, image, caption(record, folder, "Calibrate"), title, "bench/plot_waveforms.py", marks)


def draw_startup(run, image):
    record = read_record(run)
    figure, axes = plt.subplots(len(CORNERS), 1, figsize=(6.4, 6.0), dpi=plot_calibrate.DPI,
                                sharex=True, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        folder, data = point(run, "startup", corner)
        start_us = run_figure(folder, "xin_start_us")
        time_us = [t * 1e6 for t in data["time"]]
        centres, low, high, _ = plot_calibrate.per_cycle(data["time"], measure.column(data, "v(xin)"))
        axis.fill_between([t * 1e6 for t in centres], low, high, linewidth=0)
        axis.axvline(ENABLE_US + start_us, color="tab:red", linewidth=0.8)
        axis.set_ylabel("XIN (V)")
        axis.text(0.01, 0.92, f"{corner}: 0.7 V peak-to-peak {start_us:.2f} us after enable",
                  transform=axis.transAxes, fontsize=8, va="top")
        axis.grid(True, linewidth=0.3)
    axes[0].set_title("Start-up at full code, Q 400", fontsize=9)
    axes[-1].set_xlabel("time (us), enable edge at 1 us")
    axes[-1].set_xlim(time_us[0], time_us[-1])
    bottom = plot_calibrate.add_caption(figure, caption(record, folder, "Startup"))
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(image, dpi=plot_calibrate.DPI, metadata={"Software": "bench/plot_waveforms.py"})
    plt.close(figure)


def main(arguments):
    if len(arguments) >= 3 and arguments[0] == "stamp":
        stamp(arguments[1], arguments[2:])
    elif len(arguments) == 4 and arguments[0] == "plot":
        calibrate_run, startup_run, images = arguments[1:]
        draw_calibrate(calibrate_run, os.path.join(images, "calibrate_tt.png"))
        draw_startup(startup_run, os.path.join(images, "startup_corners.png"))
    else:
        raise PlotError("\n".join(__doc__.strip().splitlines()[2:4]))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PlotError, datasheet_curves.MissingFigure, measure.MeasureError, OSError,
            ValueError) as error:
        sys.exit(f"plot_waveforms: {error}")
