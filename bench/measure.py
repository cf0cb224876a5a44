#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py  Waveform figures for the Aurvex benches
# ---------------------------------------------------------------------------
"""Reads an ngspice wrdata file (wr_singlescale, wr_vecnames) and prints
figures as 'name = number'. Any missing column, unparsed line or figure that
can't be formed raises, so the bench run fails instead of printing a value."""

import math
import os
import sys


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Bench crystal
# ---------------------------------------------------------------------------

PERIOD         = 40e-9
ESR            = 50.0
SWING_START_PP = 0.1


# ---------------------------------------------------------------------------
# Search timing, CLK at 2 MHz
# ---------------------------------------------------------------------------
# The release synchroniser raises the search enable on the second CLK rising
# edge after PD falls, and the clock gate first passes the third, so the two
# comparator samples of the first trip come on the third and fourth edges,
# 1.0 and 1.5 us after PD falls at the earliest.

SECOND_SAMPLE   = 1.5e-6
FALSE_HIGH_SPAN = 3e-6


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

def read_wrdata(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: no header line starting with 'time'")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time is not monotonic")
    return columns


def column(data, name):
    if name not in data:
        raise MeasureError(f"no column '{name}' (have {', '.join(data)})")
    return data[name]


# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------

def window(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside {time[0]:g} to {time[-1]:g}")
    picked = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    if len(picked) < 2:
        raise MeasureError(f"window {start:g} to {stop:g} holds fewer than two samples")
    return [t for t, _ in picked], [v for _, v in picked]


def peak_to_peak(time, values, start, stop):
    _, picked = window(time, values, start, stop)
    return max(picked) - min(picked)


def average(time, values, start, stop):
    t, v = window(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(t, t[1:], v, v[1:]))
    return area / (t[-1] - t[0])


def rms(time, values, start, stop):
    t, v = window(time, values, start, stop)
    # trapezoid on the square, exact enough at 100 points per cycle
    area = sum((t1 - t0) * (v0 * v0 + v1 * v1) / 2 for t0, t1, v0, v1 in zip(t, t[1:], v, v[1:]))
    return math.sqrt(area / (t[-1] - t[0]))


def crossings(time, values, level, rising, start=None, stop=None):
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    found = []
    for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]):
        if t1 < start or t0 > stop:
            continue
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if start <= crossing <= stop:
                found.append(crossing)
    return found


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def frequency(time, values, level, start, stop):
    edges = crossings(time, values, level, True, start, stop)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising edges from {start:g} to {stop:g}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty_cycle(time, values, level, start, stop):
    rises = crossings(time, values, level, True, start, stop)
    falls = crossings(time, values, level, False, start, stop)
    if len(rises) < 3 or not falls:
        raise MeasureError(f"too few edges for a duty cycle from {start:g} to {stop:g}")
    high = 0.0
    for first, second in zip(rises, rises[1:]):
        fall = next((f for f in falls if first < f < second), None)
        if fall is None:
            raise MeasureError(f"no falling edge between {first:g} and {second:g}")
        high += fall - first
    return high / (rises[-1] - rises[0])


def first_time_pp_above(time, values, level, span, start):
    """First time at which the peak-to-peak over the preceding span reaches level."""
    left = 0
    lowest = []
    highest = []
    # monotonic deques over a sliding window
    for right, (t, v) in enumerate(zip(time, values)):
        while lowest and values[lowest[-1]] >= v:
            lowest.pop()
        lowest.append(right)
        while highest and values[highest[-1]] <= v:
            highest.pop()
        highest.append(right)
        while time[left] < t - span:
            left += 1
            if lowest[0] < left:
                lowest.pop(0)
            if highest[0] < left:
                highest.pop(0)
        if t >= start + span and values[highest[0]] - values[lowest[0]] >= level:
            return t
    raise MeasureError(f"peak-to-peak never reaches {level:g}")


def clock_start(time, values, level, period, tolerance, cycles, start):
    """First rising edge from which every period to the end of the record lies
    within tolerance (relative) of period, over at least cycles periods."""
    edges = crossings(time, values, level, True, start)
    first = len(edges) - 1
    while first > 0 and abs(edges[first] - edges[first - 1] - period) <= tolerance * period:
        first -= 1
    if len(edges) - 1 - first < cycles or time[-1] - edges[-1] > (1 + tolerance) * period:
        raise MeasureError(f"CLK_OUT does not end in {cycles} periods near {period:g} s")
    return edges[first]


def first_crossing(time, values, level, rising, start):
    edges = crossings(time, values, level, rising, start)
    if not edges:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:g}")
    return edges[0]


def square_integral(time, values):
    """Running integral of the square of the piecewise-linear waveform, exact
    on every step, so that unequal steps weigh as their length."""
    total = [0.0]
    for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]):
        total.append(total[-1] + (t1 - t0) * (v0 * v0 + v0 * v1 + v1 * v1) / 3)
    return total


def square_integral_at(time, values, total, index, t):
    """Integral of the square up to t, with t inside the step that starts at index."""
    t0, v0 = time[index], values[index]
    if t <= t0:
        return total[index]
    step = time[index + 1] - t0
    slope = (values[index + 1] - v0) / step
    part = t - t0
    return total[index] + v0 * v0 * part + v0 * slope * part * part + slope * slope * part ** 3 / 3


def drive_level(time, current, start, stop):
    """ESR times the mean-square motional current from start to stop."""
    return ESR * rms(time, current, start, stop) ** 2


def peak_drive(time, current, start, stop=None, span=4 * PERIOD):
    """Largest ESR times mean-square motional current over any window of span
    lying within start to stop, and the centre of that window. With stop None,
    as when READY never rises, the windows run to the end of the record."""
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"drive window {start:g} to {stop:g} outside {time[0]:g} to {time[-1]:g}")
    if stop - start < span:
        raise MeasureError(f"no {span:g} s window fits from {start:g} to {stop:g}")
    total = square_integral(time, current)

    # window ends at every sample, and at stop itself
    ends = [t for t in time if start + span <= t < stop] + [stop]
    best = None
    left = 0
    right = 0
    for end in ends:
        begin = end - span
        while time[left + 1] < begin:
            left += 1
        while time[right + 1] < end:
            right += 1
        area = (square_integral_at(time, current, total, right, end)
                - square_integral_at(time, current, total, left, begin))
        if best is None or area > best[0]:
            best = (area, end - span / 2)
    return ESR * best[0] / span, best[1]


# ---------------------------------------------------------------------------
# Bench reports
# ---------------------------------------------------------------------------

def false_high_end(time, values, level, start, span=FALSE_HIGH_SPAN):
    """Time after start at which the comparator output last falls within span,
    or 0 when it never reads high there. An output still high at the end of
    span can't be judged."""
    # The false high comes as two pulses, so its first fall is not its end.
    stop = start + span
    _, picked = window(time, values, start, stop)
    if picked[-1] > level:
        raise MeasureError(f"comparator still high {span:g} s after {start:g}")
    falls = crossings(time, values, level, False, start, stop)
    if not falls:
        if max(picked) > level:
            raise MeasureError(f"comparator high at {start:g} with no fall within {span:g} s")
        return 0.0
    return falls[-1] - start


def report_startup(data, vdd, enable):
    xin = column(data, "v(xin)")
    clk = column(data, "v(clk_out)")
    comparator = column(data, "v(cmp)")
    time = data["time"]
    false_high = false_high_end(time, comparator, vdd / 2, enable)
    return {
        "xin_start_us": (first_time_pp_above(time, xin, 0.7, PERIOD, enable) - enable) * 1e6,
        "clk_start_us": (clock_start(time, clk, vdd / 2, PERIOD, 0.05, 10, enable) - enable) * 1e6,
        "false_high_end_us": false_high * 1e6,
        "first_trip_margin_us": (SECOND_SAMPLE - false_high) * 1e6,
    }


def full_code_end(time, codes, enable):
    """First time after enable at which the code, having reached 63, leaves it."""
    begin = next((t for t, code in zip(time, codes) if t >= enable and code == 63), None)
    if begin is None:
        raise MeasureError("code never reaches full code after enable")
    end = next((t for t, code in zip(time, codes) if t > begin and code < 63), None)
    if end is None:
        raise MeasureError("code never leaves full code")
    return end


def dac_headroom(time, xout, vdd, start, stop):
    """Supply less the top of XOUT over a window, what the DAC units have left."""
    _, picked = window(time, xout, start, stop)
    return vdd - max(picked)


def report_calibrate(data, vdd, enable, settle):
    time = data["time"]
    stop = time[-1]
    xin = column(data, "v(xin)")
    xout = column(data, "v(xout)")
    clk = column(data, "v(clk_out)")
    ready = column(data, "v(ready)")
    motional = column(data, "i(v.xxtal.vsense)")
    supply = column(data, "i(vdd)")
    late = stop - 1e-6
    drive, centre = peak_drive(time, motional, enable)

    # XOUT rises near VDD for 1 to 2 us after the enable edge while the
    # amplifier's gate charges, before any swing. The search headroom is
    # read once XIN swings 0.1 V peak-to-peak.
    swing = first_time_pp_above(time, xin, SWING_START_PP, PERIOD, enable)
    return {
        "xin_pp_v": peak_to_peak(time, xin, late, stop),
        "drive_uw": drive_level(time, motional, late, stop) * 1e6,
        "duty_pct": duty_cycle(time, clk, vdd / 2, stop - 4e-6, stop) * 100,
        "clk_mhz": frequency(time, clk, vdd / 2, stop - 10e-6, stop) / 1e6,
        "freeze_us": (first_crossing(time, ready, vdd / 2, True, enable) - enable) * 1e6,
        "full_code_us": (full_code_end(time, column(data, "code"), enable) - enable) * 1e6,
        "idd_ma": abs(average(time, supply, settle, stop)) * 1e3,
        "peak_drive_uw": drive * 1e6,
        "peak_drive_us": (centre - enable) * 1e6,
        "dac_headroom_v": dac_headroom(time, xout, vdd, late, stop),
        "dac_headroom_search_v": dac_headroom(time, xout, vdd, swing, stop),
        "xout_floor_v": min(window(time, xout, settle, stop)[1]),
        "xout_mean_v": average(time, xout, late, stop),
        "xin_mean_v": average(time, xin, late, stop),
    }


def cycle_means(time, values, start, stop, period=PERIOD):
    """Mean of each whole period from start to stop."""
    count = int((stop - start) / period + 1e-6)
    means = [average(time, values, start + i * period, start + (i + 1) * period)
             for i in range(count)]
    if not means:
        raise MeasureError(f"no whole period between {start:g} and {stop:g} s")
    return means


def report_servo(data, step, span=5e-6):
    """XOUT level servo after the code step: the ripple of XOUT's cycle mean
    over the last span, which a limit cycle of the loop raises, and the
    lowest XOUT after the step."""
    time = data["time"]
    stop = time[-1]
    xin = column(data, "v(xin)")
    xout = column(data, "v(xout)")
    late = stop - span
    means = cycle_means(time, xout, late, stop)
    return {
        "servo_ripple_mv": (max(means) - min(means)) * 1e3,
        "servo_floor_v": min(window(time, xout, step, stop)[1]),
        "servo_xout_mean_v": sum(means) / len(means),
        "servo_xin_pp_v": peak_to_peak(time, xin, stop - 1e-6, stop),
    }


def report_held_reset(data, start, span=1e-6, settle_pct=1.0, held_code=32):
    time = data["time"]
    stop = time[-1]
    xin = column(data, "v(xin)")
    motional = column(data, "i(v.xxtal.vsense)")
    _, codes = window(time, column(data, "code"), start, stop)
    if min(codes) != held_code or max(codes) != held_code:
        raise MeasureError(f"code {min(codes):g} to {max(codes):g} after {start:g}, not {held_code}")

    # settled when the last span's drive is within settle_pct of the span before
    late = stop - span
    drive = drive_level(time, motional, late, stop)
    before = drive_level(time, motional, late - span, late)
    change = abs(drive - before) / drive * 100
    if change > settle_pct:
        raise MeasureError(f"drive moved {change:.3g}% over the last {span:g} s, not settled")

    peak, centre = peak_drive(time, motional, start)
    return {
        "code": held_code,
        "held_drive_uw": drive * 1e6,
        "held_drive_change_pct": change,
        "held_xin_pp_v": peak_to_peak(time, xin, late, stop),
        "held_peak_drive_uw": peak * 1e6,
        "held_peak_drive_us": (centre - start) * 1e6,
    }


def main(arguments):
    if not arguments:
        raise MeasureError("usage: measure.py startup|calibrate|held_reset|servo [file=PATH] [name=value ...]")
    kind = arguments[0]
    options = {}
    for item in arguments[1:]:
        name, separator, value = item.partition("=")
        if not separator:
            raise MeasureError(f"argument '{item}' is not name=value")
        options[name] = value
    if "file" in options:
        path = options.pop("file")
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], f"{kind}.dat")
    else:
        raise MeasureError("no file= and no SIGNOFF_DIR")
    if "vdd" not in options and "SIGNOFF_VDD" in os.environ:
        options["vdd"] = os.environ["SIGNOFF_VDD"]
    numbers = {name: float(value) for name, value in options.items()}
    data = read_wrdata(path)
    if kind == "startup":
        figures = report_startup(data, numbers["vdd"], numbers["enable"])
    elif kind == "calibrate":
        figures = report_calibrate(data, numbers["vdd"], numbers["enable"], numbers["settle"])
    elif kind == "held_reset":
        figures = report_held_reset(data, numbers["start"])
    elif kind == "servo":
        figures = report_servo(data, numbers["step"])
    else:
        raise MeasureError(f"unknown report '{kind}'")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
