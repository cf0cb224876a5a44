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
