#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_calibrate.py  XIN, CODE, READY and supply current of a calibrate run
# ---------------------------------------------------------------------------
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

WIDTH_IN   = 6.4
HEIGHT_IN  = 5.6
DPI        = 100
CAPTION_PT = 7


def per_cycle(time, values, span=measure.PERIOD):
    """Lowest, highest and time-weighted mean value over each span, since the
    25 MHz carrier can't be resolved over a whole record."""
    centres, lows, highs, means = [], [], [], []
    first = 0
    while first < len(time) - 1:
        last = first
        while last < len(time) - 1 and time[last + 1] <= time[first] + span:
            last += 1
        if last == first:
            last += 1
        picked = values[first:last + 1]
        area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1
                   in zip(time[first:last], time[first + 1:last + 1], picked, picked[1:]))
        centres.append((time[first] + time[last]) / 2)
        lows.append(min(picked))
        highs.append(max(picked))
        means.append(area / (time[last] - time[first]))
        first = last
    return centres, lows, highs, means


def add_caption(figure, caption):
    """Caption lines below the axes, wrapped to the figure width."""
    lines = textwrap.wrap(caption, width=118)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=CAPTION_PT, va="bottom", ha="left")
    return 0.02 + 0.022 * len(lines)


def plot(data, image_path, caption=None, title=None, generator="bench/plot_calibrate.py", marks=()):
    time = data["time"]
    time_us = [t * 1e6 for t in time]
    code = measure.column(data, "code")
    ready = measure.column(data, "v(ready)")
    centres, low, high, _ = per_cycle(time, measure.column(data, "v(xin)"))
    centres_us = [t * 1e6 for t in centres]
    _, _, _, supply = per_cycle(time, measure.column(data, "i(vdd)"))
    supply_ma = [-i * 1e3 for i in supply]

    figure, (xin_axis, code_axis, ready_axis, supply_axis) = plt.subplots(
        4, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True,
        gridspec_kw={"height_ratios": [3, 1.3, 0.8, 1.3]})
    xin_axis.fill_between(centres_us, low, high, linewidth=0)
    xin_axis.set_ylabel("XIN (V)")
    code_axis.step(time_us, code, where="post", linewidth=0.8)
    code_axis.set_ylabel("CODE")
    code_axis.set_ylim(-4, 68)
    code_axis.set_yticks([0, 32, 63])
    ready_axis.plot(time_us, ready, linewidth=0.8)
    ready_axis.set_ylabel("READY (V)")
    supply_axis.plot(centres_us, supply_ma, linewidth=0.8)
    supply_axis.set_ylabel("IDD (mA)")
    supply_axis.ticklabel_format(axis="y", useOffset=False)
    supply_axis.set_xlabel("time (us), enable edge at 1 us")
    supply_axis.set_xlim(time_us[0], time_us[-1])
    for axis in (xin_axis, code_axis, ready_axis, supply_axis):
        axis.grid(True, linewidth=0.3)
    if title:
        xin_axis.set_title(title, fontsize=9)
    for mark_us, label in marks:
        for axis in (xin_axis, code_axis, ready_axis, supply_axis):
            axis.axvline(mark_us, color="tab:red", linewidth=0.6, linestyle="--")
        xin_axis.annotate(label, (mark_us, 1.0), xycoords=("data", "axes fraction"),
                          xytext=(3, -3), textcoords="offset points", fontsize=7, va="top",
                          color="tab:red")

    bottom = add_caption(figure, caption) if caption else 0.0
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(image_path, dpi=DPI, metadata={"Software": generator})
    plt.close(figure)


def main(data_path, image_path):
    plot(measure.read_wrdata(data_path), image_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_calibrate.py DATA PNG")
    main(sys.argv[1], sys.argv[2])
