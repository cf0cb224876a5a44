// ---------------------------------------------------------------------------
// fsm_bench.sv  Search FSM around the detector model, self-checking
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module fsm_bench #(
  parameter real DETECTOR_STEP_NS = 20.0
);

  localparam real PERIOD = 500.0;

  logic       clk = 1'b0;
  logic       reset_n;
  logic       pd;
  logic       bypass;
  logic [3:0] wait_code;
  logic       cmp;
  logic [5:0] code;
  logic       ready;
  real        amplitude = 0.0;

  int passed = 0;
  int failed = 0;

  // ---------------------------------------------------------------------------
  // Search logic and detector model
  // ---------------------------------------------------------------------------

  aurvex_logic dut (
    .CLK     (clk),
    .RESET_N (reset_n),
    .PD      (pd),
    .BYPASS  (bypass),
    .WAIT    (wait_code),
    .CMP     (cmp),
    .CODE    (code),
    .READY   (ready)
  );

  aurvex_detector #(
    .STEP_NS (DETECTOR_STEP_NS)
  ) detector (
    .amplitude (amplitude),
    .enable    (!pd && !bypass),
    .cmp       (cmp)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Static threshold from the detector curve
  // ---------------------------------------------------------------------------
  // Read from the model's own parameter file, so that the expected codes rest
  // on the measured curve alone and not on the model's dynamics.

  real threshold;

  task automatic read_threshold();
    string path;
    string line;
    string key;
    int    handle;
    int    count;
    real   level;
    real   hold;
    real   reference;
    real   offset       = 0.0;
    real   last_level   = 0.0;
    real   last_margin  = 0.0;
    int    points       = 0;
    real   levels[$];
    real   margins[$];

    if (!$value$plusargs("params=%s", path)) $fatal(1, "fsm_bench: no +params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "fsm_bench: can not open %s", path);
    while ($fgets(line, handle)) begin
      key   = "";
      count = $sscanf(line, "%s %f %f %f", key, level, hold, reference);
      if (key == "detector_point" && count == 4) begin
        levels.push_back(level);
        margins.push_back(hold - reference);
      end else if (key == "comparator_offset_v" && count >= 2)
        offset = level;
    end
    $fclose(handle);

    // first crossing of hold less reference through the offset
    threshold = -1.0;
    foreach (levels[index])
      if (index > 0 && threshold < 0.0 && margins[index - 1] <= offset
          && margins[index] > offset)
        threshold = levels[index - 1] + (offset - margins[index - 1])
                  * (levels[index] - levels[index - 1]) / (margins[index] - margins[index - 1]);
    if (threshold <= 0.0) $fatal(1, "fsm_bench: %s: the curve never crosses the offset", path);
    $display("threshold %.4f V peak-to-peak from %s", threshold, path);
  endtask

  // ---------------------------------------------------------------------------
  // Crystal envelope
  // ---------------------------------------------------------------------------
  // The settled XIN swing rises by volts_per_code with the code and puts the
  // threshold half a code above the target code. The envelope follows it with
  // the time constant envelope_ns, and decays the same way while the amplifier
  // is off.

  localparam real SWING_LIMIT = 1.3;

  int  target_code    = 20;
  real volts_per_code = 0.04;
  real envelope_ns    = 400.0;

  function automatic real settled(input int value);
    real level = threshold + volts_per_code * (value - target_code - 0.5);
    return level < 0.0 ? 0.0 : level > SWING_LIMIT ? SWING_LIMIT : level;
  endfunction

  initial begin
    real update_ns;
    real goal;
    forever begin
      update_ns = envelope_ns / 50.0 < 20.0 ? 20.0 : envelope_ns / 50.0;
      goal = (pd || bypass || $isunknown(code)) ? 0.0 : settled(code);
      amplitude += (goal - amplitude) * (1.0 - $exp(-update_ns / envelope_ns));
      #(update_ns);
    end
  end

  // Threshold crossings inside a trial
  int  rising  = 0;
  int  falling = 0;
  bit  above_before = 1'b0;

  always @(amplitude) begin
    if (!above_before && amplitude > threshold && dut.search.phase != 3'd0) rising++;
    if (above_before && amplitude <= threshold && dut.search.phase != 3'd0) falling++;
    above_before = amplitude > threshold;
  end

  // ---------------------------------------------------------------------------
  // Expected results
  // ---------------------------------------------------------------------------

  // Largest code whose settled swing does not exceed the threshold
  function automatic int expected_code();
    int best = -1;
    for (int value = 0; value < 64; value++)
      if (settled(value) <= threshold) best = value;
    return best;
  endfunction

  // Waits of 1.5, 0.5, 2, 1.5, 1, 1 and 0.5 N, then the release synchroniser
  function automatic int freeze_cycles();
    return 8 * (4 << wait_code) + 2;
  endfunction

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  int cycle = 0;
  int release_cycle;
  always @(posedge clk) cycle++;

  `include "check_tasks.svh"

  task automatic mark_release();
    release_cycle = cycle;
  endtask

  task automatic check_outputs(input string what, input int want_code, input bit want_ready);
    check(code === 6'(want_code) && ready === want_ready,
          $sformatf("%s: CODE=%0d READY=%b, expected %0d and %b", what, code, ready,
                    want_code, want_ready));
  endtask

  // Power-down, then an enable edge in mid low phase
  task automatic enable_search(input int value, input int target, input real tau_ns);
    low_phase();
    pd = 1'b1;
    cycles(4);
    check_outputs("power-down", 0, 1'b0);
    wait_code   = 4'(value);
    target_code = target;
    envelope_ns = tau_ns;
    cycles(2 + int'(6.0 * tau_ns / PERIOD));
    low_phase();
    pd = 1'b0;
    mark_release();
  endtask

  // READY at the nominal freeze time, and the code then
  task automatic check_freeze(input string what);
    int nominal = freeze_cycles();
    int taken;
    fork
      @(posedge ready);
      repeat (nominal + 64) @(posedge clk);
    join_any
    disable fork;
    taken = cycle - release_cycle;
    #1;
    check(ready === 1'b1 && taken >= nominal && taken <= nominal + 2,
          $sformatf("%s: READY after %0d cycles, expected %0d", what, taken, nominal));
    check_outputs($sformatf("%s, frozen", what), expected_code(), 1'b1);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  // Targets stop at 31. The bit-5 trial waits only 0.5 N after the fall from
  // full code, which holds because the core's sizing keeps calibrated codes
  // well under 32 (16 to 24 at the four corners), so the code-32 trial always
  // reads above the threshold.
  int  sweep[] = '{0, 1, 5, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22,
                   23, 24, 25, 26, 27, 28, 31};
  int  crossings_before;
  string cases;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    read_threshold();
    if (!$value$plusargs("cases=%s", cases)) $fatal(1, "fsm_bench: no +cases=short|long");

    reset_n   = 1'b0;
    pd        = 1'b1;
    bypass    = 1'b0;
    wait_code = 4'd1;
    cycles(3);
    low_phase();
    reset_n = 1'b1;

    if (cases == "long") begin
      long_cases();
      finish();
    end else if (cases != "short")
      $fatal(1, "fsm_bench: unknown +cases=%s", cases);

    // Threshold sweep, WAIT 1 and 2
    foreach (sweep[index]) begin
      enable_search(1, sweep[index], 400.0);
      #1 check_outputs($sformatf("WAIT 1, target %0d, enable edge", sweep[index]), 63, 1'b0);
      check_freeze($sformatf("WAIT 1, target %0d", sweep[index]));
    end
    for (int index = sweep.size() - 1; index >= 0; index--) begin
      enable_search(2, sweep[index], 1000.0);
      check_freeze($sformatf("WAIT 2, target %0d", sweep[index]));
    end
    check(rising > 0 && falling > 0,
          $sformatf("sweep crossed the threshold %0d times rising and %0d falling", rising,
                    falling));

    // Comparator never high at full code
    enable_search(1, 63, 400.0);
    cycles(3 * freeze_cycles());
    check_outputs("target 63, full code never above", 63, 1'b0);

    // PD in mid-search
    enable_search(2, 17, 1000.0);
    cycles(40);
    low_phase();
    pd = 1'b1;
    #1 check_outputs("PD in mid-search", 0, 1'b0);
    cycles(3);
    check_outputs("PD in mid-search, held", 0, 1'b0);
    low_phase();
    pd = 1'b0;
    mark_release();
    #1 check_outputs("PD in mid-search, released", 63, 1'b0);
    check_freeze("PD in mid-search");

    // RESET_N in mid-search
    enable_search(2, 22, 1000.0);
    cycles(70);
    low_phase();
    reset_n = 1'b0;
    #1 check_outputs("RESET_N in mid-search", 63, 1'b0);
    cycles(3);
    low_phase();
    reset_n = 1'b1;
    mark_release();
    cycles(1);
    check_outputs("RESET_N in mid-search, released", 63, 1'b0);
    check_freeze("RESET_N in mid-search");

    // BYPASS in mid-search
    enable_search(2, 12, 1000.0);
    cycles(100);
    low_phase();
    bypass = 1'b1;
    #1 check_outputs("BYPASS in mid-search", 63, 1'b1);
    cycles(20);
    check_outputs("BYPASS in mid-search, held", 63, 1'b1);
    low_phase();
    bypass = 1'b0;
    mark_release();
    #1 check_outputs("BYPASS in mid-search, left", 63, 1'b0);
    check_freeze("BYPASS in mid-search");

    finish();
  end

  // Longest time base
  // Built on its own with a coarser detector step, because 0.5 s of search
  // at the 20 ns step takes minutes, and a 1 us step is still a small part of
  // the shortest wait of 65,536 cycles.
  task automatic long_cases();
    crossings_before = rising + falling;
    enable_search(15, 19, 0.05 * (4 << 15) * PERIOD);
    #1 check_outputs("WAIT 15, target 19, enable edge", 63, 1'b0);
    check_freeze("WAIT 15, target 19");
    check(rising + falling > crossings_before, "WAIT 15: no threshold crossing inside a trial");
  endtask

  task automatic finish();
    $display("failures = %0d", failed);
    $display("checks = %0d", passed + failed);
    $finish(0);
  endtask

endmodule
