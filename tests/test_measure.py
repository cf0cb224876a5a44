# ---------------------------------------------------------------------------
# test_measure.py  Known answers for the bench measurements
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402

STEP = 0.1e-9
FREQUENCY = 25e6


def sampled(function, stop, step=STEP):
    count = int(round(stop / step)) + 1
    time = [index * step for index in range(count)]
    return time, [function(t) for t in time]


def sine(amplitude, offset=0.6, frequency=FREQUENCY):
    return lambda t: offset + amplitude * math.sin(2 * math.pi * frequency * t)


def square(duty, high=1.2, frequency=FREQUENCY):
    period = 1 / frequency
    # short linear edges, so that crossings interpolate
    def value(t):
        phase = (t % period) / period
        return high if 0.05 <= phase < 0.05 + duty else 0.0
    return value


def write(tmp_path, header, rows):
    path = tmp_path / "run.dat"
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")
    return str(path)


# primitives

def test_peak_to_peak_of_sine():
    time, values = sampled(sine(0.25), 2e-6)
    assert measure.peak_to_peak(time, values, 1e-6, 2e-6) == pytest.approx(0.5, rel=1e-3)


def test_rms_of_sine():
    time, values = sampled(sine(1e-3, offset=0.0), 2e-6)
    assert measure.rms(time, values, 0.2e-6, 1.8e-6) == pytest.approx(1e-3 / math.sqrt(2), rel=1e-3)


def test_average_of_offset_sine():
    time, values = sampled(sine(0.3, offset=-0.4), 2e-6)
    assert measure.average(time, values, 0.0, 2e-6) == pytest.approx(-0.4, abs=1e-4)


def test_frequency_of_sine():
    time, values = sampled(sine(0.2), 4e-6)
    assert measure.frequency(time, values, 0.6, 0.5e-6, 4e-6) == pytest.approx(FREQUENCY, rel=1e-4)


@pytest.mark.parametrize("duty", [0.30, 0.70])
def test_duty_cycle_both_ways(duty):
    time, values = sampled(square(duty), 2e-6, step=0.05e-9)
    assert measure.duty_cycle(time, values, 0.6, 0.1e-6, 2e-6) == pytest.approx(duty, abs=0.003)


def test_first_time_pp_above_growing_sine():
    rate = 1 / 2e-6
    time, values = sampled(lambda t: 0.6 + 0.01 * math.exp(rate * t) * math.sin(2 * math.pi * FREQUENCY * t), 12e-6)
    # half amplitude 0.35 V reached at ln(35) / rate
    expected = math.log(35) / rate
    found = measure.first_time_pp_above(time, values, 0.7, 40e-9, 0.0)
    assert found == pytest.approx(expected, abs=60e-9)


def test_first_time_pp_above_never():
    time, values = sampled(sine(0.1), 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.first_time_pp_above(time, values, 0.7, 40e-9, 0.0)


def test_clock_start_after_wrong_frequency():
    def value(t):
        return square(0.5, frequency=FREQUENCY / 3)(t) if t < 1e-6 else square(0.5)(t)
    time, values = sampled(value, 3e-6, step=0.05e-9)
    start = measure.clock_start(time, values, 0.6, 40e-9, 0.05, 10, 0.0)
    assert 1e-6 <= start <= 1.05e-6


def test_clock_start_skips_early_burst():
    def value(t):
        return square(0.5)(t) if t < 0.8e-6 or t >= 1.6e-6 else 0.0
    time, values = sampled(value, 3e-6, step=0.05e-9)
    start = measure.clock_start(time, values, 0.6, 40e-9, 0.05, 10, 0.0)
    assert 1.6e-6 <= start <= 1.65e-6


def test_clock_start_fails_when_clock_stops():
    def value(t):
        return square(0.5)(t) if t < 2e-6 else 0.0
    time, values = sampled(value, 3e-6, step=0.05e-9)
    with pytest.raises(measure.MeasureError):
        measure.clock_start(time, values, 0.6, 40e-9, 0.05, 10, 0.0)


def test_window_outside_data_fails():
    time, values = sampled(sine(0.1), 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(time, values, 0.5e-6, 2e-6)


# file input

def test_read_wrdata(tmp_path):
    time, values = sampled(sine(0.004), 2e-6)
    path = write(tmp_path, ["time", "v(xin)"], zip(time, values))
    data = measure.read_wrdata(path)
    assert measure.peak_to_peak(data["time"], data["v(xin)"], 1e-6, 2e-6) == pytest.approx(0.008, rel=1e-3)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(xin)\n0 0.1\n1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(xin)\n0 0.1\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path))


def test_missing_column_fails(tmp_path):
    time, values = sampled(sine(0.2), 1e-6)
    path = write(tmp_path, ["time", "v(xout)"], zip(time, values))
    with pytest.raises(measure.MeasureError):
        measure.report_startup(measure.read_wrdata(path), 1.2, 0.1e-6)


def test_missing_file_fails_on_command_line(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "bench", "measure.py")
    result = subprocess.run([sys.executable, script, "startup", "file=" + str(tmp_path / "absent.dat"), "enable=1e-6", "vdd=1.2"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "=" not in result.stdout


# peak drive

def uneven_sine_burst(levels, stop):
    """Motional current whose amplitude steps at the given times, sampled at
    0.05 ns near the crests and 0.4 ns elsewhere, so that a plain mean of the
    samples reads high."""
    def amplitude(t):
        return [value for start, value in levels if t >= start][-1]
    time = [0.0]
    while time[-1] < stop:
        crest = abs(math.sin(2 * math.pi * FREQUENCY * time[-1])) > 0.7
        time.append(min(stop, time[-1] + (0.05e-9 if crest else 0.4e-9)))
    return time, [amplitude(t) * math.sin(2 * math.pi * FREQUENCY * t) for t in time]


BURST = [(0.0, 1e-3), (1e-6, 2e-3), (1.6e-6, 1.2e-3), (3e-6, 2.5e-3)]


def drive_of(amplitude):
    return measure.ESR * amplitude ** 2 / 2


def test_peak_drive_of_stepped_burst():
    time, current = uneven_sine_burst(BURST, 4e-6)
    drive, centre = measure.peak_drive(time, current, 0.2e-6, 2.8e-6)
    assert drive == pytest.approx(drive_of(2e-3), rel=1e-3)
    assert 1e-6 + 80e-9 - 1e-9 <= centre <= 1.6e-6 - 80e-9 + 1e-9


def test_peak_drive_steps_are_weighed():
    time, current = uneven_sine_burst(BURST, 4e-6)
    picked = [i * i for t, i in zip(time, current) if 1.1e-6 <= t <= 1.5e-6]
    assert measure.ESR * sum(picked) / len(picked) > 1.2 * drive_of(2e-3)


def test_peak_drive_window_holds_only_part_of_a_step():
    time, current = uneven_sine_burst(BURST, 4e-6)
    # the last 40 ns before the stop see the larger step
    drive, centre = measure.peak_drive(time, current, 1.7e-6, 3.04e-6)
    expected = (3 * drive_of(1.2e-3) + drive_of(2.5e-3)) / 4
    assert drive == pytest.approx(expected, rel=1e-2)
    assert centre == pytest.approx(3.04e-6 - 80e-9, abs=1e-9)


def test_peak_drive_to_end_of_record():
    time, current = uneven_sine_burst(BURST, 4e-6)
    drive, centre = measure.peak_drive(time, current, 0.2e-6)
    assert drive == pytest.approx(drive_of(2.5e-3), rel=1e-3)
    assert 3e-6 + 80e-9 - 1e-9 <= centre <= 4e-6 - 80e-9 + 1e-9


def test_peak_drive_empty_window_fails():
    time, current = uneven_sine_burst(BURST, 4e-6)
    with pytest.raises(measure.MeasureError):
        measure.peak_drive(time, current, 1e-6, 1.1e-6)


def test_peak_drive_outside_record_fails():
    time, current = uneven_sine_burst(BURST, 4e-6)
    with pytest.raises(measure.MeasureError):
        measure.peak_drive(time, current, 1e-6, 5e-6)


def test_calibrate_without_motional_current_fails():
    time, values = sampled(sine(0.2), 1e-6)
    data = {"time": time, "v(xin)": values, "v(clk_out)": values, "v(ready)": values, "i(vdd)": values}
    with pytest.raises(measure.MeasureError):
        measure.report_calibrate(data, 1.2, 0.1e-6, 0.5e-6)


def test_calibrate_peak_drive_runs_past_freeze():
    enable, freeze, stop = 1e-6, 5e-6, 11e-6
    levels = [(0.0, 0.0), (enable, 1e-3), (3e-6, 1.5e-3), (4e-6, 1e-3), (7e-6, 2.5e-3), (8e-6, 1e-3)]
    time, current = uneven_sine_burst(levels, stop)
    clock = square(0.5)
    data = {
        "time": time,
        "v(xin)": [0.6 + 200 * i for i in current],
        "v(clk_out)": [clock(t) for t in time],
        "v(ready)": [1.2 if t >= freeze else 0.0 for t in time],
        "i(v.xxtal.vsense)": current,
        "i(vdd)": [-0.3e-3 for _ in time],
        "code": [63 if t < 3e-6 else 32 for t in time],
        "v(xout)": [0.5 - 150 * i for i in current],
    }
    figures = measure.report_calibrate(data, 1.2, enable, 9e-6)
    assert figures["peak_drive_uw"] == pytest.approx(drive_of(2.5e-3) * 1e6, rel=1e-3)
    assert 6.0 + 0.08 - 0.001 <= figures["peak_drive_us"] <= 7.0 - 0.08 + 0.001
    assert figures["full_code_us"] == pytest.approx(2.0, abs=0.01)
    # XOUT tops at 0.65 V after the freeze and at 0.875 V in the burst
    assert figures["dac_headroom_v"] == pytest.approx(1.2 - 0.65, abs=2e-3)
    assert figures["dac_headroom_search_v"] == pytest.approx(1.2 - 0.875, abs=2e-3)
    # after 9 us XOUT swings 0.15 V about 0.5 V, its floor 0.35 V
    assert figures["xout_floor_v"] == pytest.approx(0.35, abs=2e-3)
    assert figures["xout_mean_v"] == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("early, late", [(0.3, 0.1), (0.1, 0.3)])
def test_dac_headroom_takes_the_highest_xout(early, late):
    time, values = sampled(lambda t: 0.5 + (early if t < 0.5e-6 else late)
                           * math.sin(2 * math.pi * FREQUENCY * t), 1e-6)
    assert measure.dac_headroom(time, values, 1.08, 0.0, 1e-6) == pytest.approx(
        1.08 - 0.5 - max(early, late), abs=2e-3)
    assert measure.dac_headroom(time, values, 1.08, 0.6e-6, 1e-6) == pytest.approx(
        1.08 - 0.5 - late, abs=2e-3)


def test_search_headroom_skips_the_bias_transient():
    enable, stop = 1e-6, 11e-6
    levels = [(0.0, 0.0), (enable + 1e-6, 1e-3), (7e-6, 2e-3), (8e-6, 1e-3)]
    time, current = uneven_sine_burst(levels, stop)
    clock = square(0.5)
    data = {
        "time": time,
        "v(xin)": [0.3 + 200 * i for i in current],
        # XOUT at 1.15 V before XIN swings, then swinging around 0.5 V
        "v(xout)": [1.15 if enable <= t < enable + 1e-6 else 0.5 - 150 * i
                    for t, i in zip(time, current)],
        "v(clk_out)": [clock(t) for t in time],
        "v(ready)": [1.2 if t >= 5e-6 else 0.0 for t in time],
        "i(v.xxtal.vsense)": current,
        "i(vdd)": [-0.3e-3 for _ in time],
        "code": [63 if t < 3e-6 else 32 for t in time],
    }
    figures = measure.report_calibrate(data, 1.2, enable, 9e-6)
    assert figures["dac_headroom_search_v"] == pytest.approx(1.2 - 0.8, abs=2e-3)


def test_dac_headroom_outside_record_fails():
    time, values = sampled(sine(0.2), 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.dac_headroom(time, values, 1.2, 0.5e-6, 2e-6)


def test_full_code_end_needs_full_code():
    time = [0.0, 1e-6, 2e-6, 3e-6]
    with pytest.raises(measure.MeasureError):
        measure.full_code_end(time, [32, 32, 32, 32], 0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.full_code_end(time, [63, 63, 63, 63], 0.5e-6)


# held reset

def held_reset_data(levels, stop, code=32, code_slip=None):
    time, current = uneven_sine_burst(levels, stop)
    codes = [code for _ in time]
    if code_slip is not None:
        codes = [63 if t >= code_slip else code for t in time]
    return {
        "time": time,
        "v(xin)": [0.3 + 200 * i for i in current],
        "code": codes,
        "i(v.xxtal.vsense)": current,
    }


HELD = [(0.0, 0.0), (1e-6, 1e-3), (2e-6, 2.2e-3), (2.5e-6, 1.6e-3)]


def test_held_reset_figures():
    figures = measure.report_held_reset(held_reset_data(HELD, 5e-6), 1e-6)
    assert figures["code"] == 32
    assert figures["held_drive_uw"] == pytest.approx(drive_of(1.6e-3) * 1e6, rel=1e-3)
    assert figures["held_xin_pp_v"] == pytest.approx(400 * 1.6e-3, rel=1e-3)
    assert figures["held_peak_drive_uw"] == pytest.approx(drive_of(2.2e-3) * 1e6, rel=1e-3)
    assert 1.0 + 0.08 - 0.001 <= figures["held_peak_drive_us"] <= 1.5 - 0.08 + 0.001
    assert figures["held_drive_change_pct"] < 0.1


def test_held_reset_unsettled_drive_fails():
    levels = HELD + [(4.2e-6, 1.7e-3)]
    with pytest.raises(measure.MeasureError):
        measure.report_held_reset(held_reset_data(levels, 5e-6), 1e-6)


def test_held_reset_other_code_fails():
    with pytest.raises(measure.MeasureError):
        measure.report_held_reset(held_reset_data(HELD, 5e-6, code_slip=3e-6), 1e-6)


# false high after the enable edge

def comparator(high_from, high_to, high=1.2):
    return lambda t: high if high_from <= t < high_to else 0.0


def test_false_high_end():
    time, values = sampled(comparator(1.1e-6, 1.8e-6), 5e-6)
    assert measure.false_high_end(time, values, 0.6, 1e-6) == pytest.approx(0.8e-6, abs=0.2e-9)


def test_false_high_in_two_pulses_ends_at_the_last_fall():
    first, second = comparator(1.08e-6, 1.17e-6), comparator(1.44e-6, 1.62e-6)
    time, values = sampled(lambda t: max(first(t), second(t)), 5e-6)
    assert measure.false_high_end(time, values, 0.6, 1e-6) == pytest.approx(0.62e-6, abs=0.2e-9)


def test_false_high_absent_reads_zero():
    time, values = sampled(comparator(9e-6, 9e-6), 5e-6)
    assert measure.false_high_end(time, values, 0.6, 1e-6) == 0.0


def test_false_high_past_window_fails():
    time, values = sampled(comparator(1.1e-6, 4.5e-6), 5e-6)
    with pytest.raises(measure.MeasureError):
        measure.false_high_end(time, values, 0.6, 1e-6)


def test_false_high_window_past_record_fails():
    time, values = sampled(comparator(1.1e-6, 1.8e-6), 3e-6)
    with pytest.raises(measure.MeasureError):
        measure.false_high_end(time, values, 0.6, 1e-6)


def test_startup_margin_of_second_sample():
    enable = 1e-6
    rate = 1 / 2e-6
    time, xin = sampled(lambda t: 0.6 + 0.01 * math.exp(rate * t) * math.sin(2 * math.pi * FREQUENCY * t), 12e-6)
    clock = square(0.5)
    data = {
        "time": time,
        "v(xin)": xin,
        "v(clk_out)": [clock(t) for t in time],
        "v(cmp)": [comparator(1.05e-6, 1.9e-6)(t) for t in time],
    }
    figures = measure.report_startup(data, 1.2, enable)
    assert figures["false_high_end_us"] == pytest.approx(0.9, abs=1e-3)
    assert figures["first_trip_margin_us"] == pytest.approx(0.6, abs=1e-3)


def test_startup_without_comparator_fails():
    time, values = sampled(sine(0.4), 4e-6)
    data = {"time": time, "v(xin)": values, "v(clk_out)": values}
    with pytest.raises(measure.MeasureError):
        measure.report_startup(data, 1.2, 0.1e-6)


# ---------------------------------------------------------------------------
# XOUT level servo
# ---------------------------------------------------------------------------
def servo_data(mean, stop=6e-6):
    time, xout = sampled(lambda t: mean(t) + 0.3 * math.sin(2 * math.pi * FREQUENCY * t), stop)
    xin = [0.05 - 0.3 * math.sin(2 * math.pi * FREQUENCY * t) for t in time]
    return {"time": time, "v(xin)": xin, "v(xout)": xout}


def test_servo_steady_level_has_no_ripple():
    figures = measure.report_servo(servo_data(lambda t: 0.7), 0.5e-6, span=5e-6)
    assert figures["servo_ripple_mv"] == pytest.approx(0.0, abs=0.05)
    assert figures["servo_xout_mean_v"] == pytest.approx(0.7, abs=1e-4)
    assert figures["servo_floor_v"] == pytest.approx(0.4, abs=1e-3)
    assert figures["servo_xin_pp_v"] == pytest.approx(0.6, abs=1e-3)


def test_servo_limit_cycle_shows_as_ripple():
    # a 40 mV peak limit cycle at 450 kHz, as a loop without its capacitor gives
    wobble = lambda t: 0.7 + 0.04 * math.sin(2 * math.pi * 450e3 * t)
    figures = measure.report_servo(servo_data(wobble), 0.5e-6, span=5e-6)
    assert figures["servo_ripple_mv"] == pytest.approx(80.0, rel=0.03)
    assert figures["servo_floor_v"] == pytest.approx(0.36, abs=2e-3)


def test_servo_span_longer_than_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.report_servo(servo_data(lambda t: 0.7, stop=2e-6), 0.5e-6, span=5e-6)
