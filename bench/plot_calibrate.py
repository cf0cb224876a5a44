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

def main(data_path, image_path):
    data = measure.read_wrdata(data_path)
    time_us = [t * 1e6 for t in data["time"]]
    code = measure.column(data, "code")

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
    if len(sys.argv) != 3:
        sys.exit("usage: plot_calibrate.py DATA PNG")
    main(sys.argv[1], sys.argv[2])
