#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_calibrate.py  XIN, CODE and CLK_OUT of a calibrate run
# ---------------------------------------------------------------------------
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, "bench")
import measure  # noqa: E402

CODE_BITS = ["v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]


def main(data_path, image_path, vdd):
    data = measure.read_wrdata(data_path)
    time_us = [t * 1e6 for t in data["time"]]
    code = [0] * len(time_us)
    for weight, name in zip((32, 16, 8, 4, 2, 1), CODE_BITS):
        code = [c + weight * (v > vdd / 2) for c, v in zip(code, measure.column(data, name))]

    figure, (xin_axis, code_axis, clk_axis) = plt.subplots(
        3, 1, figsize=(6.4, 4.8), dpi=90, sharex=True,
        gridspec_kw={"height_ratios": [3, 1.2, 1.2]})
    xin_axis.plot(time_us, measure.column(data, "v(xin)"), linewidth=0.3)
    xin_axis.set_ylabel("XIN (V)")
    code_axis.step(time_us, code, where="post")
    code_axis.set_ylabel("CODE")
    code_axis.set_ylim(-4, 68)
    clk_axis.plot(time_us, measure.column(data, "v(clk_out)"), linewidth=0.3)
    clk_axis.set_ylabel("CLK_OUT (V)")
    clk_axis.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(image_path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_calibrate.py DATA PNG VDD")
    main(sys.argv[1], sys.argv[2], float(sys.argv[3]))
