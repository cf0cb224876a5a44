# ---------------------------------------------------------------------------
# test_model_bench.py  Known answers of the model bench's measurements
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import model_bench  # noqa: E402
from model_bench import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def sampled(function, start, stop, step):
    count = int(round((stop - start) / step))
    time = [start + index * step for index in range(count + 1)]
    return time, [function(t) for t in time]


# ---------------------------------------------------------------------------
# Describing function
# ---------------------------------------------------------------------------

def test_describing_function_returns_the_in_phase_resistance():
    omega = 2 * math.pi * model_bench.FREQUENCY
    time, level = sampled(lambda t: 1e-3, 0, 200e-9, 0.1e-9)
    # 300 ohm in phase plus a reactive part that must not count
    voltage = [300 * 1e-3 * math.sin(omega * t) + 0.2 * math.cos(omega * t) for t in time]
    rn = model_bench.describing_function(time, voltage, level, 40e-9, 200e-9)
    assert rn == pytest.approx(300, rel=0.01)


def test_describing_function_keeps_the_sign():
    omega = 2 * math.pi * model_bench.FREQUENCY
    time, level = sampled(lambda t: 1e-3, 0, 200e-9, 0.1e-9)
    voltage = [-50 * 1e-3 * math.sin(omega * t) for t in time]
    assert model_bench.describing_function(time, voltage, level, 40e-9, 200e-9) == pytest.approx(-50, rel=0.01)


def test_describing_function_without_current_fails():
    time, level = sampled(lambda t: 0.0, 0, 200e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        model_bench.describing_function(time, [0.0] * len(time), level, 40e-9, 200e-9)


# ---------------------------------------------------------------------------
# Detector timing
# ---------------------------------------------------------------------------

def test_settling_tau_of_an_exponential():
    time, values = sampled(lambda t: 0.3 + 0.2 * (1 - math.exp(-(t - 1e-6) / 180e-9)) if t > 1e-6 else 0.3,
                           0, 3e-6, 1e-9)
    assert model_bench.settling_tau(time, values, 1e-6, 0.3, 0.5) == pytest.approx(180e-9, rel=0.02)


def test_hold_decay_of_a_ramp():
    time, values = sampled(lambda t: 0.6 - 0.29e6 * max(0.0, t - 1e-6), 0, 2e-6, 1e-9)
    assert model_bench.hold_decay(time, values, 1e-6) == pytest.approx(0.29, rel=0.01)


def test_hold_decay_fails_on_a_rising_node():
    time, values = sampled(lambda t: 0.1 + 0.3e6 * t, 0, 2e-6, 1e-9)
    with pytest.raises(MeasureError):
        model_bench.hold_decay(time, values, 1e-6)


def test_comparator_delay_after_the_crossing():
    time, hold = sampled(lambda t: 0.3 + 0.2e6 * t, 0, 2e-6, 1e-9)
    reference = [0.5] * len(time)
    # hold passes the reference at 1 us, the output rises 20 ns later
    cmp = [1.2 if t > 1.02e-6 else 0.0 for t in time]
    delay = model_bench.comparator_delay(time, hold, reference, cmp, 1.2, 0.1e-6)
    assert delay == pytest.approx(20e-9, abs=2e-9)


def test_motional_amplitude_is_half_the_swing():
    time, current = sampled(lambda t: 2e-6 * math.sin(2 * math.pi * 25e6 * t), 0, 1e-6, 0.1e-9)
    assert model_bench.motional_amplitude(time, current, 1e-6) == pytest.approx(2e-6, rel=0.01)


# ---------------------------------------------------------------------------
# Model results
# ---------------------------------------------------------------------------

def test_settle_time_of_a_first_order_envelope():
    tau = 0.4e-3
    trace = [(index * 1e-6, 0.9 * (1 - math.exp(-index * 1e-6 / tau))) for index in range(6001)]
    assert model_bench.settle_time(trace, 0.0) == pytest.approx(tau * math.log(10), rel=0.01)


def test_unsettled_amplitude_fails():
    trace = [(index * 1e-6, 1e-3 * index) for index in range(3000)]
    with pytest.raises(MeasureError):
        model_bench.settled_amplitude(trace, 1e-3)


def test_error_is_a_magnitude():
    assert model_bench.error_pct(0.54, 0.60) == pytest.approx(10.0)
    assert model_bench.error_pct(0.66, 0.60) == pytest.approx(10.0)


def test_model_output_needs_every_line():
    text = "model first_change_ns 13750.0\nmodel freeze_ns 65750.0\nmodel code 17\n"
    with pytest.raises(MeasureError):
        model_bench.parse_model_output(text)
    text += "model drive_code 17\nmodel amplitude_v 0.571\n"
    assert model_bench.parse_model_output(text)["code"] == 17


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "run.trace"
    path.write_text("100.0 1.0e-3 63 0 0\n200.0 oops 63 0 0\n")
    with pytest.raises(MeasureError):
        model_bench.read_trace(str(path))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(OSError):
        model_bench.read_trace(str(tmp_path / "none.trace"))


# ---------------------------------------------------------------------------
# Parameter file in the SystemVerilog model
# ---------------------------------------------------------------------------

DETECTOR_TEST = """
`timescale 1ns / 1ps
module detector_test;
  real  amplitude = 0.3;
  logic enable    = 1'b0;
  logic cmp;
  aurvex_detector detector (.amplitude(amplitude), .enable(enable), .cmp(cmp));
  initial begin
    #100  enable = 1'b1;
    #3000 $display("low %b", cmp);
    amplitude = 0.9;
    #3000 $display("high %b", cmp);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def detector_program(tmp_path_factory):
    folder = tmp_path_factory.mktemp("detector")
    source = folder / "detector_test.sv"
    source.write_text(DETECTOR_TEST)
    program = folder / "detector_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(source),
                    os.path.join(ROOT, "model", "aurvex_detector.sv")], check=True)
    return str(program)


def run_detector(program, *arguments):
    return subprocess.run(["vvp", "-n", program] + list(arguments), capture_output=True, text=True)


def test_detector_trips_between_low_and_high(detector_program):
    result = run_detector(detector_program, f"+params={CASES}/model_params_tt.txt")
    assert result.returncode == 0
    assert "low 0" in result.stdout and "high 1" in result.stdout


def test_detector_stops_without_a_file(detector_program, tmp_path):
    assert run_detector(detector_program).returncode != 0
    assert run_detector(detector_program, f"+params={tmp_path}/none.txt").returncode != 0


def test_detector_stops_on_a_garbled_file(detector_program, tmp_path):
    text = open(os.path.join(CASES, "model_params_tt.txt")).read()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace("hold_decay_v_per_us", "hold_decay"))
    assert run_detector(detector_program, f"+params={garbled}").returncode != 0
    short = tmp_path / "short.txt"
    short.write_text(text.replace("comparator_delay_ns  ", "comparator_delay_ns  x"))
    assert run_detector(detector_program, f"+params={short}").returncode != 0


# ---------------------------------------------------------------------------
# Detector curve
# ---------------------------------------------------------------------------

CURVE = [(0.0, 0.2, 0.4), (0.5, 0.35, 0.4), (1.0, 0.6, 0.4)]


def test_static_threshold_where_hold_meets_reference():
    # 0.35 at 0.5 V and 0.6 at 1.0 V meet 0.4 at 0.6 V
    assert model_bench.static_threshold(CURVE) == pytest.approx(0.6)


def test_static_threshold_fails_when_hold_stays_below():
    with pytest.raises(MeasureError):
        model_bench.static_threshold([(0.0, 0.2, 0.4), (1.0, 0.3, 0.4)])


def test_curve_value_is_flat_beyond_the_ends():
    assert model_bench.curve_value(CURVE, 0.75, 1) == pytest.approx(0.475)
    assert model_bench.curve_value(CURVE, 2.0, 1) == pytest.approx(0.6)


def test_parameter_file_of_the_typical_corner_reads():
    entries = model_bench.read_parameters(os.path.join(CASES, "model_params_tt.txt"))
    threshold = model_bench.static_threshold(model_bench.detector_curve(entries))
    assert 0.47 < threshold < 0.67


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("detector_point 0.1 0.2 x\n")
    with pytest.raises(MeasureError):
        model_bench.read_parameters(str(path))


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

import records  # noqa: E402


def test_samples_of_the_mismatch_run_read():
    samples = records.read_samples(os.path.join(CASES, "detector_threshold_samples.txt"))
    assert len(samples) == 10
    assert samples[6] == (7, pytest.approx(0.601474))


def test_garbled_samples_fail(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("1 0.58\n2 0.59 extra\n")
    with pytest.raises(MeasureError):
        records.read_samples(str(path))
    path.write_text("1 0.58\n2 oops\n")
    with pytest.raises(MeasureError):
        records.read_samples(str(path))


def test_offset_replaces_only_its_line():
    text = "hold_attack_ns       129.8\ncomparator_offset_v  0\n"
    changed = records.offset_parameters(text, -0.0125)
    assert "comparator_offset_v  -0.012500" in changed
    assert "hold_attack_ns       129.8" in changed


def test_trial_time_of_the_tapered_search():
    # WAIT 2: N = 16 cycles, 104 cycles of 0.5 us after full code
    assert records.trials_us(2) == pytest.approx(52.0)


def test_run_length_covers_the_trials_and_a_first_trip_within_one_and_a_half_units():
    assert records.search_us(2) == pytest.approx(65.0)


def test_steady_wait_is_the_first_of_the_last_run_of_codes():
    rows = [["1", "", "15"], ["2", "", "17"], ["3", "", "19"], ["4", "", "19"]]
    assert records.steady_from(rows, 2) == "3"
