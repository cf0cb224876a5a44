#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py  Characterise, run and check the real-number model
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

from measure import MeasureError, average, column, crossings, peak_to_peak, read_wrdata, window  # noqa: E402

# ---------------------------------------------------------------------------
# Characterisation plan
# ---------------------------------------------------------------------------

FREQUENCY   = 25e6
PERIOD      = 1 / FREQUENCY
ENABLE      = 0.1e-6
FIRST_LEVEL = 1.0e-6
LEVEL_TIME  = 0.5e-6
LEVEL_SPAN  = 4 * PERIOD
RAMP        = 20e-9
LEVELS_MA   = [0.05, 0.3, 0.6, 0.9, 1.2, 1.6, 2.2]
CODES       = [8, 16, 24, 40, 63]
FULL_CODE   = 63

# Detector staircase, XIN peak-to-peak
DETECTOR_LEVELS = [0.03, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.1, 1.3]
DROP_LEVEL      = 0.3
XIN_REST        = 0.5

MOTIONAL_L = {"q400": 128.9e-6, "q50k": 15.92e-3}

# Transistor comparison and model runs
# At tt the model left full code at 13.75 us when full code lasted 1.5 N, and
# by 30 us the transistors' XIN was within 0.5% of its value at 41 us, so the
# comparison stops there. Full code now ends at the first trip, 9.75 us.
COMPARE_STOP   = 30e-6
MODEL_ENABLE   = 1e-6
Q400_WAIT      = 2
Q400_STOP_US   = 120
Q50K_WAIT      = 9
Q50K_STOP_US   = 17000
FULL_STOP_US   = 6000
SETTLE_SHARE   = 0.9
SETTLED_WITHIN = 0.005

CELL_MODELS = ["sg13g2_udp.v", "sg13g2_stdcell.v"]
MODEL_SOURCES = [
    "model/aurvex_model.sv", "model/aurvex_crystal.sv", "model/aurvex_detector.sv",
    "rtl/aurvex_logic.sv", "rtl/aurvex_fsm.sv", "rtl/aurvex_aon.sv",
]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def code_nets(code):
    return " ".join("hi" if code >> bit & 1 else "lo" for bit in range(5, -1, -1))


def level_times(count):
    return [FIRST_LEVEL + index * LEVEL_TIME for index in range(count)]


def level_source(levels, scale):
    points = [(0.0, 0.0)]
    previous = 0.0
    for start, level in zip(level_times(len(levels)), levels):
        points += [(start, previous), (start + RAMP, level * scale)]
        previous = level * scale
    return " ".join(f"{time:.4g} {value:.4g}" for time, value in points)


def enable_sources():
    return [
        "Vdd   vdd   0    {vdd}",
        f"Vpd   pd_s  0    pwl(0 {{vdd}} {ENABLE} {{vdd}} {ENABLE + 1e-9} 0)",
        "Rpd   pd_s  pd   200",
        "Vbyp  byp_s 0    0",
        "Rbyp  byp_s byp  200",
        "Vgen  vgen  0    {vdd}",
        f"Irefn vgen  refn pwl(0 0 {ENABLE} 0 {ENABLE + 0.1e-6} 10u)",
        f"Irefp refp  0    pwl(0 0 {ENABLE} 0 {ENABLE + 0.1e-6} 10u)",
        "Xbias iref iofs refn refp vgen 0 bias_generator",
    ]


def drive_deck(code, header, netlist):
    """Core at a fixed code with a 25 MHz current in place of the motional arm."""
    stop = FIRST_LEVEL + len(LEVELS_MA) * LEVEL_TIME + RAMP
    lines = [
        f"* Aurvex model drive, code {code}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/bench/xtal.sp",
        f".include {ROOT}/bench/bias.sp",
        ".option reltol=1e-3",
    ] + enable_sources() + [
        "Rhi   vdd   hi   200",
        "Rlo   lo    0    200",
        f"Xcore xin xout iref pd byp {code_nets(code)} vdd 0 core",
        "* the detector's offset path as the IOFS load",
        "Riofs iofs  0    34k",
        "Xbrd  xin xout xa xb board",
        "Xc0   xa xb xtal_c0",
        f"Vlev  lev   0    pwl({level_source(LEVELS_MA, 1e-3)})",
        f"Barm  xa    xb   i = v(lev) * sin({2 * math.pi * FREQUENCY:.10g} * time)",
    ]
    saved = "v(xin) v(xa) v(xb) v(lev)"
    if code == FULL_CODE:
        # Two motional arms copy the voltage across the crystal terminals
        # and load nothing, so they read the kick of the enable edge.
        lines += [
            "Ecopy sense 0 xa xb 1",
            "Xk400 sense 0 xtal_q400",
            "Xk50k sense 0 xtal_q50k",
        ]
        saved += " i(v.xk400.vsense) i(v.xk50k.vsense)"
    lines += [
        ".control",
        f"save {saved}",
        f"tran 0.4n {stop:.4g} 0 0.4n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata drive_{code}.dat {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def detector_deck(header, netlist):
    """Detector and comparator on a 25 MHz sine of stepped amplitude."""
    levels = DETECTOR_LEVELS + [DROP_LEVEL]
    stop = FIRST_LEVEL + len(levels) * LEVEL_TIME + RAMP
    lines = [
        "* Aurvex model detector curve",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/bench/bias.sp",
        ".option reltol=1e-3",
    ] + enable_sources() + [
        f"Vlev  lev   0    pwl({level_source(levels, 1.0)})",
        f"Bsig  sig   0    v = {XIN_REST} + v(lev) / 2 * sin({2 * math.pi * FREQUENCY:.10g} * time)",
        "Rsig  sig   xin  200",
        "Xdet  xin iofs vbn peak ref pd byp vdd 0 detector",
        "Xcmp  peak ref vbn cmp pd byp vdd 0 comparator",
        "* squarer input and the wire loads of the analog top",
        "Csq   xin   0    0.5p",
        "Cwpk  peak  0    10f",
        "Cwref ref   0    10f",
        "Cwvbn vbn   0    10f",
        "Cwcmp cmp   0    5f",
        ".control",
        "save v(xin) v(peak) v(ref) v(cmp)",
        f"tran 0.4n {stop:.4g} 0 0.4n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata detector.dat v(xin) v(peak) v(ref) v(cmp)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def compare_deck(code, switch, header, netlist):
    """Analog top on the Q 400 crystal, full code until switch, then code."""
    lines = [
        f"* Aurvex model comparison, full code then code {code}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/aurvex_analog.sp",
        f".include {ROOT}/bench/xtal.sp",
        f".include {ROOT}/bench/bias.sp",
        f".include {ROOT}/bench/enable.sp",
        "* The calibrate bench's reltol keeps this run in its CPU budget.",
        ".option reltol=1e-3",
    ]
    for bit in range(5, -1, -1):
        low = "{vdd}" if code >> bit & 1 else "0"
        lines += [
            f"Vc{bit}   c{bit}_s 0 pwl(0 {{vdd}} {switch:.6g} {{vdd}} {switch + 1e-9:.6g} {low})",
            f"Rc{bit}   c{bit}_s code{bit} 200",
        ]
    codes = " ".join(f"code{bit}" for bit in range(5, -1, -1))
    lines += [
        f"Xana  xin xout iref iofs pd byp {codes} cmp clk_out vdd 0 aurvex_analog",
        "Xbrd  xin xout xa xb board",
        "Xxtal xa xb xtal_q400",
        "Cclk  clk_out 0 100f",
        ".control",
        "save v(xin)",
        f"tran 0.4n {COMPARE_STOP:.4g} 0 0.4n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata compare.dat v(xin)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", COMPARE_STOP


# ---------------------------------------------------------------------------
# Waveform figures
# ---------------------------------------------------------------------------

def level_windows(count):
    return [(start + LEVEL_TIME - LEVEL_SPAN, start + LEVEL_TIME) for start in level_times(count)]


def describing_function(time, arm_voltage, level, start, stop):
    """Rn seen by the motional arm: power returned over the mean square current."""
    t, voltage = window(time, arm_voltage, start, stop)
    _, amplitude = window(time, level, start, stop)
    current = [a * math.sin(2 * math.pi * FREQUENCY * x) for a, x in zip(amplitude, t)]
    power = square = 0.0
    for index in range(len(t) - 1):
        step = t[index + 1] - t[index]
        power += step * (voltage[index] * current[index] + voltage[index + 1] * current[index + 1]) / 2
        square += step * (current[index] ** 2 + current[index + 1] ** 2) / 2
    if square <= 0:
        raise MeasureError(f"no arm current from {start:g} to {stop:g}")
    return power / square


def drive_points(data, count):
    time = data["time"]
    xin = column(data, "v(xin)")
    arm = [a - b for a, b in zip(column(data, "v(xa)"), column(data, "v(xb)"))]
    level = column(data, "v(lev)")
    points = []
    for start, stop in level_windows(count):
        points.append((peak_to_peak(time, xin, start, stop),
                       describing_function(time, arm, level, start, stop)))
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise MeasureError("XIN amplitude does not rise with the arm current")
    return points


def detector_points(data, count):
    time = data["time"]
    xin = column(data, "v(xin)")
    hold = column(data, "v(peak)")
    reference = column(data, "v(ref)")
    return [(peak_to_peak(time, xin, start, stop), average(time, hold, start, stop),
             average(time, reference, start, stop)) for start, stop in level_windows(count)]


def value_at(time, values, instant):
    for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]):
        if t0 <= instant <= t1:
            return v0 + (v1 - v0) * (instant - t0) / (t1 - t0) if t1 > t0 else v0
    raise MeasureError(f"{instant:g} outside the record")


def hold_decay(time, hold, step, settle=50e-9, span=250e-9):
    """Slew of the hold node after the arm current steps down, in V/us."""
    fall = value_at(time, hold, step + settle) - value_at(time, hold, step + settle + span)
    if fall <= 0:
        raise MeasureError("hold node does not fall after the step down")
    return fall / span * 1e-6


def settling_tau(time, values, step, before, after):
    """Time from step to 63% of the move from before to after."""
    if abs(after - before) < 1e-3:
        raise MeasureError("step too small for a time constant")
    target = before + (1 - math.exp(-1)) * (after - before)
    found = crossings(time, values, target, after > before, step)
    if not found:
        raise MeasureError(f"never reaches {target:g} after {step:g}")
    return found[0] - step


def comparator_delay(time, hold, reference, cmp, vdd, start):
    """Comparator rise after the hold node passes the reference."""
    difference = [h - r for h, r in zip(hold, reference)]
    rises = crossings(time, cmp, vdd / 2, True, start)
    if not rises:
        raise MeasureError("the comparator never trips in the staircase")
    passes = [t for t in crossings(time, difference, 0.0, True, start) if t <= rises[0]]
    if not passes:
        raise MeasureError("comparator rose with the hold node below the reference")
    return rises[0] - passes[-1]


def motional_amplitude(time, current, instant):
    return peak_to_peak(time, current, instant - 2 * PERIOD, instant) / 2


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def characterise(folder, header, netlist, vdd, log):
    figures = {"drive": {}}

    # detector curve and timing
    deck, stop = detector_deck(header, netlist)
    data = run_deck(folder, "detector", deck, stop, log)
    count = len(DETECTOR_LEVELS)
    figures["detector"] = detector_points(data, count)
    time = data["time"]
    hold = column(data, "v(peak)")
    reference = column(data, "v(ref)")
    cmp = column(data, "v(cmp)")
    starts = level_times(count + 1)
    figures["decay"] = hold_decay(time, hold, starts[-1])

    # attack on the largest step up of the hold node
    rises = [(later[1] - earlier[1], index + 1) for index, (earlier, later)
             in enumerate(zip(figures["detector"], figures["detector"][1:]))]
    _, largest = max(rises)
    figures["attack"] = settling_tau(time, hold, starts[largest],
                                     figures["detector"][largest - 1][1],
                                     figures["detector"][largest][1])
    figures["reference_tau"] = settling_tau(time, reference, ENABLE, 0.0, figures["detector"][0][2])
    figures["delay"] = comparator_delay(time, hold, reference, cmp, vdd, FIRST_LEVEL)

    # negative resistance per code
    for code in CODES:
        deck, stop = drive_deck(code, header, netlist)
        data = run_deck(folder, f"drive_{code}", deck, stop, log)
        figures["drive"][code] = drive_points(data, len(LEVELS_MA))
        if code == FULL_CODE:
            full = data

    # kick of the enable edge, seen by the two motional arms
    small_amplitude, _ = figures["drive"][FULL_CODE][0]
    volts_per_amp = small_amplitude / (LEVELS_MA[0] * 1e-3)
    for crystal in MOTIONAL_L:
        motional = column(full, f"i(v.xk{crystal[1:]}.vsense)")
        figures[f"kick_{crystal}"] = motional_amplitude(full["time"], motional, FIRST_LEVEL) * volts_per_amp
    figures["kick_time"] = FIRST_LEVEL - ENABLE
    return figures


def format_parameters(figures, corner):
    lines = [
        f"# Aurvex model parameters, corner {corner}, from the model bench's",
        "# detector and describing-function runs on the transistors",
        "",
        f"corner               {corner}",
        "",
        "# detector_point     XIN pp (V)  hold (V)  reference (V)",
    ]
    lines += [f"detector_point       {a:<11.5f} {h:<9.5f} {r:.5f}" for a, h, r in figures["detector"]]
    lines += [
        "",
        f"hold_attack_ns       {figures['attack'] * 1e9:.1f}",
        f"hold_decay_v_per_us  {figures['decay']:.4f}",
        f"reference_tau_ns     {figures['reference_tau'] * 1e9:.1f}",
        f"comparator_delay_ns  {figures['delay'] * 1e9:.1f}",
        "comparator_offset_v  0",
        "",
        "# drive_point        code  XIN pp (V)  Rn (ohm)",
    ]
    for code in sorted(figures["drive"]):
        lines += [f"drive_point          {code:<5d} {a:<11.5f} {rn:.2f}" for a, rn in figures["drive"][code]]
    lines += [
        "",
        f"kick_time_ns         {figures['kick_time'] * 1e9:.1f}",
        f"kick_q400_v          {figures['kick_q400']:.4e}",
        f"kick_q50k_v          {figures['kick_q50k']:.4e}",
    ]
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """Lines of a parameter file as (key, numbers); corner keeps its word."""
    entries = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] == "corner":
                continue
            try:
                entries.append((fields[0], [float(field) for field in fields[1:]]))
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line") from None
    return entries


def detector_curve(entries):
    points = [tuple(numbers) for key, numbers in entries if key == "detector_point"]
    if len(points) < 2 or any(len(point) != 3 for point in points):
        raise MeasureError("the detector curve needs two or more points of three numbers")
    return points


def curve_value(points, level, column_index):
    """Linear in amplitude, flat beyond the ends, as in the model."""
    if level <= points[0][0]:
        return points[0][column_index]
    for earlier, later in zip(points, points[1:]):
        if level <= later[0]:
            share = (level - earlier[0]) / (later[0] - earlier[0])
            return earlier[column_index] + share * (later[column_index] - earlier[column_index])
    return points[-1][column_index]


def static_threshold(points):
    """XIN amplitude at which the hold node meets the reference."""
    for earlier, later in zip(points, points[1:]):
        below = earlier[1] - earlier[2]
        above = later[1] - later[2]
        if below <= 0 < above:
            return earlier[0] + (later[0] - earlier[0]) * -below / (above - below)
    raise MeasureError("the hold node never passes the reference")


# ---------------------------------------------------------------------------
# Simulators
# ---------------------------------------------------------------------------

def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(folder, name, deck, stop, log):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, f"{name}.log"), "w") as output:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice {name} exited with {result.returncode}")
    data = read_wrdata(os.path.join(folder, f"{name}.dat"))
    if data["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"ngspice {name} stopped at {data['time'][-1]:g} s of {stop:g} s")
    log(f"ran {name}")
    return data


def compile_model(folder):
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    program = os.path.abspath(os.path.join(folder, "aurvex_model.vvp"))
    sources = [os.path.join(ROOT, name) for name in MODEL_SOURCES]
    sources += [os.path.join(cells, name) for name in CELL_MODELS]
    result = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-s", "aurvex_model",
                             "-o", program] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return program


def parse_model_output(text):
    """The 'model NAME VALUE' lines that the model prints at its end."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"model (\w+) (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("first_change_ns", "freeze_ns", "code", "drive_code", "amplitude_v"):
        if name not in figures:
            raise MeasureError(f"model printed no {name}")
    if not math.isfinite(figures["amplitude_v"]) or figures["amplitude_v"] < 0:
        raise MeasureError("model amplitude is not a number")
    return figures


def read_trace(path):
    trace = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 5:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 5")
            try:
                trace.append((float(fields[0]) * 1e-9, float(fields[1])))
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(trace) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return trace


def run_model(program, folder, name, params, crystal, wait, stop_us, trace_ns=1000, force=None):
    trace = os.path.abspath(os.path.join(folder, f"{name}.trace"))
    command = ["vvp", "-n", program, f"+params={os.path.abspath(params)}", f"+crystal={crystal}",
               f"+wait={wait}", f"+stop_us={stop_us}", f"+trace={trace}"]
    if force is not None:
        code, after_ns = force
        command += [f"+force_code={code}", f"+force_at_ns={after_ns:.1f}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError(f"model run {name} failed, see {name}.log")
    figures = parse_model_output(result.stdout)
    figures["trace"] = read_trace(trace)
    return figures


# ---------------------------------------------------------------------------
# Model figures
# ---------------------------------------------------------------------------

def settled_amplitude(trace, span):
    """Last amplitude, if it moved less than SETTLED_WITHIN over the last span."""
    end_time, final = trace[-1]
    earlier = [amplitude for time, amplitude in trace if time <= end_time - span]
    if not earlier or final <= 0:
        raise MeasureError("trace too short or empty to judge settling")
    if abs(earlier[-1] - final) > SETTLED_WITHIN * final:
        raise MeasureError(f"amplitude still moves from {earlier[-1]:.4g} to {final:.4g} V")
    return final


def settle_time(trace, enable, share=SETTLE_SHARE):
    final = settled_amplitude(trace, 0.5e-3)
    for time, amplitude in trace:
        if time >= enable and amplitude >= share * final:
            return time - enable
    raise MeasureError("amplitude never reaches its share of the settled value")


def error_pct(model, transistors):
    if transistors <= 0:
        raise MeasureError("transistor amplitude is zero")
    return abs(model - transistors) / transistors * 100


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def prepare(log):
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    write_spiceinit(folder)
    figures = characterise(folder, header, netlist, vdd, log)
    params = os.path.join(folder, "model_params.txt")
    with open(params, "w") as handle:
        handle.write(format_parameters(figures, corner))
    return folder, header, netlist, params


def bench_model(log):
    folder, header, netlist, params = prepare(log)
    program = compile_model(folder)

    closed = run_model(program, folder, "q400", params, "q400", Q400_WAIT, Q400_STOP_US, 100)
    if closed["freeze_ns"] < 0 or closed["first_change_ns"] < 0:
        raise MeasureError("the Q 400 model never left full code or never froze")
    code = int(closed["code"])
    switch = closed["first_change_ns"] * 1e-9
    log(f"model q400: code {code}, full code until {switch * 1e6:.2f} us, frozen at "
        f"{(closed['freeze_ns'] * 1e-9 - MODEL_ENABLE) * 1e6:.1f} us, XIN {closed['amplitude_v']:.4f} V")

    full = run_model(program, folder, "q50k_full", params, "q50k", Q50K_WAIT, FULL_STOP_US,
                     force=(FULL_CODE, 1e12))
    settle = settle_time(full["trace"], MODEL_ENABLE)

    stop_us = (COMPARE_STOP - MODEL_ENABLE) * 1e6
    forced = run_model(program, folder, "q400_forced", params, "q400", Q400_WAIT, stop_us, 100,
                       force=(code, closed["first_change_ns"]))
    deck, stop = compare_deck(code, switch, header, netlist)
    data = run_deck(folder, "compare", deck, stop, log)
    transistors = peak_to_peak(data["time"], column(data, "v(xin)"), stop - 1e-6, stop)
    log(f"code {code} at {stop * 1e6:.0f} us: model {forced['amplitude_v']:.4f} V, "
        f"transistors {transistors:.4f} V")

    print(f"amplitude_error_pct = {error_pct(forced['amplitude_v'], transistors):.4g}")
    print(f"settle_q50k_ms = {settle * 1e3:.4g}")


def bench_q50k(log):
    folder, _, _, params = prepare(log)
    program = compile_model(folder)
    closed = run_model(program, folder, "q50k", params, "q50k", Q50K_WAIT, Q50K_STOP_US)
    if closed["freeze_ns"] < 0:
        raise MeasureError("the Q 50000 model never froze")
    amplitude = settled_amplitude(closed["trace"], 1e-3)
    log(f"model q50k: code {int(closed['code'])}, frozen at "
        f"{(closed['freeze_ns'] * 1e-9 - MODEL_ENABLE) * 1e3:.3f} ms")
    print(f"q50k_xin_pp_v = {amplitude:.4g}")


def main(arguments):
    benches = {"model": bench_model, "q50k": bench_q50k}
    if len(arguments) != 1 or arguments[0] not in benches:
        raise MeasureError("usage: model_bench.py model|q50k")

    def log(message):
        print(f"# {message}", flush=True)

    benches[arguments[0]](log)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
