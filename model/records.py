#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# records.py  Model records over threshold spread and WAIT
# ---------------------------------------------------------------------------

import os
import sys

import model_bench
from model_bench import MeasureError

WAITS        = range(1, 13)
CLOCK_US     = 0.5
Q400_SETTLE  = 60
Q50K_SETTLE  = 8000
Q50K_START   = 3000


def read_samples(path):
    samples = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected a sample and a threshold")
            try:
                samples.append((int(fields[0]), float(fields[1])))
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line") from None
    if len(samples) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return samples


def offset_parameters(text, offset):
    lines = []
    for line in text.splitlines():
        if line.split()[:1] == ["comparator_offset_v"]:
            line = f"comparator_offset_v  {offset:.6f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# Bits 5 to 0 after full code, 6.5 N
def trials_us(wait):
    return 13 * 2 ** (wait + 1) * CLOCK_US


# Run length before the settling window
# 8 N covers the 6.5 N of trials and a first trip within 1.5 N. A later trip
# (the Q 400 crystal trips about 9 us after enable, 1.5 N is 6 us at WAIT 1)
# eats into the settling time, which is far longer.
def search_us(wait):
    return (8 * 2 ** (wait + 2) + 2) * CLOCK_US


def calibrate(program, folder, name, params, crystal, wait):
    """Frozen code, freeze time and settled swing, or the reason of a failure."""
    if crystal == "q400":
        stop_us, span = search_us(wait) + Q400_SETTLE, 5e-6
    else:
        stop_us, span = max(search_us(wait), Q50K_START) + Q50K_SETTLE, 1e-3
    try:
        run = model_bench.run_model(program, folder, name, params, crystal, wait, stop_us,
                                    100 if crystal == "q400" else 1000)
        if run["freeze_ns"] < 0:
            raise MeasureError("never froze")
        swing = model_bench.settled_amplitude(run["trace"], span)
    except MeasureError as error:
        return None, str(error)
    freeze = (run["freeze_ns"] * 1e-9 - model_bench.MODEL_ENABLE) * 1e6
    return (int(run["code"]), freeze, swing), ""


def cell(result, crystal):
    figures, failure = result
    if figures is None:
        return ["failed", failure, ""]
    code, freeze, swing = figures
    when = f"{freeze:.1f} us" if crystal == "q400" else f"{freeze / 1e3:.3f} ms"
    return [str(code), when, f"{swing:.3f}"]


def steady_from(rows, column_index):
    """Smallest WAIT from which the frozen code no longer changes."""
    codes = [row[column_index] for row in rows]
    steady = len(rows) - 1
    while steady > 0 and codes[steady - 1] == codes[-1] != "failed":
        steady -= 1
    return rows[steady][0]


def table(header, rows):
    widths = [max(len(row[index]) for row in [header] + rows) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def main(arguments):
    if len(arguments) != 4:
        raise MeasureError("usage: records.py PARAMS SAMPLES FOLDER OUTPUT")
    params, samples_path, folder, output = arguments
    os.makedirs(folder, exist_ok=True)
    text = open(params).read()
    entries = model_bench.read_parameters(params)
    curve = model_bench.detector_curve(entries)
    own = model_bench.static_threshold(curve)
    samples = read_samples(samples_path)
    mean = sum(value for _, value in samples) / len(samples)
    program = model_bench.compile_model(folder)

    # threshold spread
    spread_rows = []
    failures = 0
    for sample, threshold in samples:
        target = own + threshold - mean
        offset = model_bench.curve_value(curve, target, 1) - model_bench.curve_value(curve, target, 2)
        sample_params = os.path.join(folder, f"params_sample_{sample}.txt")
        with open(sample_params, "w") as handle:
            handle.write(offset_parameters(text, offset))
        row = [str(sample), f"{threshold:.3f}", f"{target:.3f}"]
        for crystal, wait in (("q400", model_bench.Q400_WAIT), ("q50k", model_bench.Q50K_WAIT)):
            result = calibrate(program, folder, f"sample_{sample}_{crystal}", sample_params, crystal, wait)
            failures += result[0] is None
            row += [cell(result, crystal)[0], cell(result, crystal)[2] or cell(result, crystal)[1]]
        spread_rows.append(row)
        print(f"sample {sample} done", flush=True)

    # WAIT sweep
    wait_rows = []
    for wait in WAITS:
        row = [str(wait), f"{trials_us(wait):.0f}"]
        for crystal in ("q400", "q50k"):
            result = calibrate(program, folder, f"wait_{wait}_{crystal}", params, crystal, wait)
            failures += result[0] is None
            row += cell(result, crystal)
        wait_rows.append(row)
        print(f"WAIT {wait} done", flush=True)

    lines = [
        "Model records",
        "=============",
        "",
        "These records come from the real-number model alone, with the parameters",
        f"in ``{os.path.relpath(params)}``, and were made by ``make model-records``.",
        "The file names the model-bench run that measured it. Each model run starts",
        "at the enable edge with the kick measured on the transistors and runs the",
        "product's search logic. A swing is the XIN peak-to-peak once the envelope",
        "has settled to 0.5%, and a run that does not freeze or settle is listed",
        "as failed with its reason.",
        "",
        "1 Threshold spread",
        "------------------",
        "",
        f"The model's own threshold, where the hold node meets the reference, is {own:.3f} V",
        "peak-to-peak. Each mismatch sample's threshold from the detector_threshold_single",
        "bench, taken from the clean-clone sign-off run of the second CI check (schematic),",
        f"is moved by the mean of the ten samples ({mean:.3f} V) onto the model's own",
        "threshold and set as a comparator offset. The search then runs with WAIT 2 at",
        "Q 400 and WAIT 9 at Q 50,000. The results are listed in the following table.",
        "",
    ]
    lines += table(["Sample", "Bench (V)", "Model (V)", "Code Q 400", "Swing Q 400 (V)",
                    "Code Q 50k", "Swing Q 50k (V)"], spread_rows)
    lines += [
        "",
        "2 Search time base",
        "------------------",
        "",
        "WAIT sets N = 2^(WAIT+2) CLK cycles. Full code ends two comparator samples",
        "after the first trip, and the trials take 6.5 N after that. The search was run",
        "at the typical threshold for WAIT 1 to 12 on both crystals, as listed in the",
        "following table, where a freeze is counted from the enable edge.",
        "",
    ]
    lines += table(["WAIT", "Trials (us)", "Code Q 400", "Frozen Q 400", "Swing Q 400 (V)",
                    "Code Q 50k", "Frozen Q 50k", "Swing Q 50k (V)"], wait_rows)
    lines += [
        "",
        f"The frozen code stops changing from WAIT {steady_from(wait_rows, 2)} on at Q 400 and",
        f"from WAIT {steady_from(wait_rows, 5)} on at Q 50,000, so a larger WAIT only delays",
        "the freeze.",
    ]
    lines += ["", f"{failures} of {len(samples) * 2 + len(WAITS) * 2} runs failed.", ""]
    with open(output, "w") as handle:
        handle.write("\n".join(lines))
    print(f"wrote {output}, {failures} failed runs")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, OSError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
