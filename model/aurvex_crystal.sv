// ---------------------------------------------------------------------------
// aurvex_crystal.sv  Crystal envelope with the amplifier's negative resistance
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module aurvex_crystal #(
  parameter real STEP_NS = 20.0
) (
  input  logic       pd,
  input  logic       bypass,
  input  logic [5:0] code,
  output real        amplitude
);

  localparam int  MAX_CODES  = 16;
  localparam int  MAX_POINTS = 32;
  localparam real R1         = 50.0;

  // Rn is a describing function measured on the transistors: the core with
  // its board, package and C0 drives a 25 MHz current in place of the
  // motional arm, and Rn is the power it returns over the mean square
  // current. Output conductance, feedback resistor and bias shift are in it.
  int  table_code   [MAX_CODES];
  int  table_points [MAX_CODES];
  real table_level  [MAX_CODES][MAX_POINTS];
  real table_rn     [MAX_CODES][MAX_POINTS];
  int  codes = 0;

  real kick_time_ns = -1.0;
  real kick_q400_v  = -1.0;
  real kick_q50k_v  = -1.0;
  real kick_v;
  real motional_l;

  real   enable_time = 0.0;
  bit    kicked      = 1'b0;
  logic  running;

  // -------------------------------------------------------------------------
  // Parameter file
  // -------------------------------------------------------------------------

  function automatic bit detector_key(input string key);
    return key == "detector_point" || key == "hold_attack_ns" || key == "hold_decay_v_per_us"
        || key == "reference_tau_ns" || key == "comparator_delay_ns"
        || key == "comparator_offset_v" || key == "corner" || key == "source";
  endfunction

  task automatic add_point(input string path, input int number, input int value,
                           input real level, input real rn);
    int slot;
    if (value < 1 || value > 63)
      $fatal(1, "aurvex_crystal: %s:%0d: code %0d out of range", path, number, value);
    if (codes > 0 && value < table_code[codes - 1])
      $fatal(1, "aurvex_crystal: %s:%0d: codes must rise", path, number);
    if (codes == 0 || value != table_code[codes - 1]) begin
      if (codes == MAX_CODES)
        $fatal(1, "aurvex_crystal: %s:%0d: more than %0d codes", path, number, MAX_CODES);
      table_code[codes]   = value;
      table_points[codes] = 0;
      codes++;
    end
    slot = codes - 1;
    if (table_points[slot] == MAX_POINTS)
      $fatal(1, "aurvex_crystal: %s:%0d: more than %0d points", path, number, MAX_POINTS);
    if (table_points[slot] > 0 && level <= table_level[slot][table_points[slot] - 1])
      $fatal(1, "aurvex_crystal: %s:%0d: amplitudes must rise", path, number);
    table_level[slot][table_points[slot]] = level;
    table_rn[slot][table_points[slot]]    = rn;
    table_points[slot]++;
  endtask

  task automatic read_parameters();
    string path;
    string crystal;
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
      $fatal(1, "aurvex_crystal: no +params=FILE");
    if (!$value$plusargs("crystal=%s", crystal))
      $fatal(1, "aurvex_crystal: no +crystal=q400|q50k");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "aurvex_crystal: can not open %s", path);

    while ($fgets(line, handle)) begin
      number++;
      key   = "";
      count = $sscanf(line, "%s", key);
      if (count <= 0 || key.len() == 0 || key.substr(0, 0) == "#")
        continue;

      count = $sscanf(line, "%s %f %f %f %s", key, first, second, third, rest);
      if (detector_key(key))
        continue;
      else if (key == "drive_point" && count == 4 && first == $rtoi(first))
        add_point(path, number, $rtoi(first), second, third);
      else if (key == "kick_time_ns" && count == 2) kick_time_ns = first;
      else if (key == "kick_q400_v"  && count == 2) kick_q400_v  = first;
      else if (key == "kick_q50k_v"  && count == 2) kick_q50k_v  = first;
      else
        $fatal(1, "aurvex_crystal: %s:%0d: unreadable line: %s", path, number, line);
    end
    $fclose(handle);

    if (codes < 1)
      $fatal(1, "aurvex_crystal: %s: no drive_point lines", path);
    for (int slot = 0; slot < codes; slot++)
      if (table_points[slot] < 2)
        $fatal(1, "aurvex_crystal: %s: code %0d has fewer than two points", path, table_code[slot]);
    if (kick_time_ns < 0.0 || kick_q400_v <= 0.0 || kick_q50k_v <= 0.0)
      $fatal(1, "aurvex_crystal: %s: a kick line is missing or out of range", path);

    // Bench crystal, Q 400 or Q 50000
    if (crystal == "q400") begin
      motional_l = 128.9e-6;
      kick_v     = kick_q400_v;
    end else if (crystal == "q50k") begin
      motional_l = 15.92e-3;
      kick_v     = kick_q50k_v;
    end else
      $fatal(1, "aurvex_crystal: unknown crystal %s", crystal);
  endtask

  // -------------------------------------------------------------------------
  // Negative resistance
  // -------------------------------------------------------------------------
  // Linear in amplitude within a code, flat beyond the table, and linear in
  // code between the measured codes, from zero at code 0.

  function automatic real rn_of_slot(input int slot, input real level);
    int  i;
    int  last = table_points[slot] - 1;
    real share;
    if (level <= table_level[slot][0])
      return table_rn[slot][0];
    for (i = 1; i <= last; i++)
      if (level <= table_level[slot][i]) begin
        share = (level - table_level[slot][i - 1]) / (table_level[slot][i] - table_level[slot][i - 1]);
        return table_rn[slot][i - 1] + share * (table_rn[slot][i] - table_rn[slot][i - 1]);
      end
    return table_rn[slot][last];
  endfunction

  function automatic real negative_resistance(input real level, input int value);
    int  upper = 0;
    real below;
    int  below_code;
    if (value <= 0)
      return 0.0;
    while (upper < codes && table_code[upper] < value)
      upper++;
    if (upper == codes)
      return rn_of_slot(codes - 1, level);
    if (table_code[upper] == value)
      return rn_of_slot(upper, level);
    below      = upper == 0 ? 0.0 : rn_of_slot(upper - 1, level);
    below_code = upper == 0 ? 0 : table_code[upper - 1];
    return below + (rn_of_slot(upper, level) - below)
         * real'(value - below_code) / real'(table_code[upper] - below_code);
  endfunction

  // -------------------------------------------------------------------------
  // Envelope
  // -------------------------------------------------------------------------
  // dA/dt = A (Rn(A, code) - R1) / (2 Lm), stepped exactly for a frozen
  // growth rate. The enable edge's kick sets A once the bias has settled.

  assign running = !pd && !bypass;

  always @(posedge running) begin
    enable_time = $realtime;
    kicked      = 1'b0;
  end

  initial begin
    real rate;
    real decay;

    amplitude = 0.0;
    read_parameters();
    decay = $exp(-STEP_NS * 1.0e-9 * R1 / (2.0 * motional_l));

    forever begin
      if (bypass)
        amplitude = 0.0;
      else if (!running || !kicked) begin
        if (running && $realtime - enable_time >= kick_time_ns) begin
          kicked    = 1'b1;
          amplitude = amplitude > kick_v ? amplitude : kick_v;
        end else
          amplitude *= decay;
      end else begin
        rate       = (negative_resistance(amplitude, code) - R1) / (2.0 * motional_l);
        amplitude *= $exp(STEP_NS * 1.0e-9 * rate);
      end
      #(STEP_NS);
    end
  end

endmodule
