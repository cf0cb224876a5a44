// ---------------------------------------------------------------------------
// aurvex_detector.sv  Peak detector and comparator, real-number model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module aurvex_detector #(
  parameter real STEP_NS = 20.0
) (
  input  real  amplitude,
  input  logic enable,
  input  real  extra_offset = 0.0,
  output logic cmp
);

  localparam int MAX_POINTS = 64;

  // Measured curve
  real curve_amplitude [MAX_POINTS];
  real curve_hold      [MAX_POINTS];
  real curve_reference [MAX_POINTS];
  int  points = 0;

  real hold_attack_ns      = -1.0;
  real hold_decay_v_per_us = -1.0;
  real reference_tau_ns    = -1.0;
  real comparator_delay_ns = -1.0;
  real comparator_offset_v = 1.0e9;

  // State
  real hold      = 0.0;
  real reference = 0.0;
  logic decision = 1'b0;

  // -------------------------------------------------------------------------
  // Parameter file
  // -------------------------------------------------------------------------
  // Every line is a key and its numbers. Keys of the crystal model are
  // skipped here, any other key or a wrong count of numbers is fatal.

  function automatic bit crystal_key(input string key);
    return key == "drive_point" || key == "kick_q400_v" || key == "kick_q50k_v"
        || key == "kick_time_ns" || key == "corner" || key == "source";
  endfunction

  task automatic read_parameters();
    string path;
    string line;
    string key;
    string rest;
    int    handle;
    int    count;
    int    number = 0;
    real   first;
    real   second;
    real   third;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "aurvex_detector: no +params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "aurvex_detector: can not open %s", path);

    while ($fgets(line, handle)) begin
      number++;
      key   = "";
      count = $sscanf(line, "%s", key);
      if (count <= 0 || key.len() == 0 || key.substr(0, 0) == "#")
        continue;

      count = $sscanf(line, "%s %f %f %f %s", key, first, second, third, rest);
      if (crystal_key(key))
        continue;
      else if (key == "detector_point" && count == 4) begin
        if (points == MAX_POINTS)
          $fatal(1, "aurvex_detector: %s:%0d: more than %0d points", path, number, MAX_POINTS);
        if (points > 0 && first <= curve_amplitude[points - 1])
          $fatal(1, "aurvex_detector: %s:%0d: amplitudes must rise", path, number);
        curve_amplitude[points] = first;
        curve_hold[points]      = second;
        curve_reference[points] = third;
        points++;
      end
      else if (key == "hold_attack_ns"      && count == 2) hold_attack_ns      = first;
      else if (key == "hold_decay_v_per_us" && count == 2) hold_decay_v_per_us = first;
      else if (key == "reference_tau_ns"    && count == 2) reference_tau_ns    = first;
      else if (key == "comparator_delay_ns" && count == 2) comparator_delay_ns = first;
      else if (key == "comparator_offset_v" && count == 2) comparator_offset_v = first;
      else
        $fatal(1, "aurvex_detector: %s:%0d: unreadable line: %s", path, number, line);
    end
    $fclose(handle);

    if (points < 2)
      $fatal(1, "aurvex_detector: %s: fewer than two detector_point lines", path);
    if (hold_attack_ns <= 0.0 || hold_decay_v_per_us <= 0.0 || reference_tau_ns <= 0.0
        || comparator_delay_ns < 0.0 || comparator_offset_v > 1.0)
      $fatal(1, "aurvex_detector: %s: a detector timing or offset line is missing or out of range", path);
  endtask

  // -------------------------------------------------------------------------
  // Curve lookup
  // -------------------------------------------------------------------------
  // Linear between points, held flat beyond the last one.

  function automatic real lookup(input real level, input bit want_hold);
    int  i;
    real share;
    if (level <= curve_amplitude[0])
      return want_hold ? curve_hold[0] : curve_reference[0];
    for (i = 1; i < points; i++)
      if (level <= curve_amplitude[i]) begin
        share = (level - curve_amplitude[i - 1]) / (curve_amplitude[i] - curve_amplitude[i - 1]);
        if (want_hold)
          return curve_hold[i - 1] + share * (curve_hold[i] - curve_hold[i - 1]);
        return curve_reference[i - 1] + share * (curve_reference[i] - curve_reference[i - 1]);
      end
    return want_hold ? curve_hold[points - 1] : curve_reference[points - 1];
  endfunction

  // -------------------------------------------------------------------------
  // Hold and reference nodes
  // -------------------------------------------------------------------------
  // The hold node charges fast through the follower and falls only at the
  // bleed's slew rate. Both nodes are pulled to VSS while disabled.

  initial begin
    real hold_target;
    real reference_target;
    real fall;
    real attack;
    real follow;

    read_parameters();
    fall   = hold_decay_v_per_us * STEP_NS * 1.0e-3;
    attack = 1.0 - $exp(-STEP_NS / hold_attack_ns);
    follow = 1.0 - $exp(-STEP_NS / reference_tau_ns);

    forever begin
      if (enable !== 1'b1) begin
        hold      = 0.0;
        reference = 0.0;
      end else begin
        hold_target      = lookup(amplitude, 1'b1);
        reference_target = lookup(amplitude, 1'b0);

        if (hold_target >= hold)
          hold += (hold_target - hold) * attack;
        else if (hold - hold_target > fall)
          hold -= fall;
        else
          hold = hold_target;

        reference += (reference_target - reference) * follow;
      end
      decision = enable === 1'b1 && hold - reference > comparator_offset_v + extra_offset;
      #(STEP_NS);
    end
  end

  // Comparator output
  always @(decision)
    cmp <= #(comparator_delay_ns) decision;

  initial cmp = 1'b0;

endmodule
