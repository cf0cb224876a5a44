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
  real        amplitude    = 0.0;
  real        extra_offset = 0.0;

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
    .amplitude    (amplitude),
    .enable       (!pd && !bypass),
    .extra_offset (extra_offset),
    .cmp          (cmp)
  );

  // The crystal model is held in bypass and only lends its negative
  // resistance lookup to the swing table. Its step is made longer than any
  // case set so that its own envelope loop costs nothing.
  aurvex_crystal #(
    .STEP_NS (1.0e12)
  ) drive_table (
    .pd        (1'b1),
    .bypass    (1'b1),
    .code      (6'd0),
    .amplitude ()
  );

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Bench crystals
  // ---------------------------------------------------------------------------

  localparam real R1          = 50.0;
  localparam real LM_Q400     = 128.9e-6;
  localparam real LM_Q50K     = 15.92e-3;
  localparam real TAU_Q400_NS = 2.0 * LM_Q400 / R1 * 1.0e9;
  localparam real TAU_Q50K_NS = 2.0 * LM_Q50K / R1 * 1.0e9;

  // ---------------------------------------------------------------------------
  // Settled swing per code
  // ---------------------------------------------------------------------------
  // Where the model's Rn(A, code) equals R1, found by bisection. Rn falls
  // with amplitude at every code of the drive table.

  localparam real SWING_LIMIT = 2.0;

  real swing [64];

  function automatic real settled_swing(input int value);
    real low  = 0.0;
    real high = SWING_LIMIT;
    real middle;
    if (drive_table.negative_resistance(0.0, value) <= R1)
      return 0.0;
    if (drive_table.negative_resistance(SWING_LIMIT, value) > R1)
      $fatal(1, "fsm_bench: code %0d still grows at %.1f V", value, SWING_LIMIT);
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (drive_table.negative_resistance(middle, value) > R1) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  task automatic fill_swing_table();
    for (int value = 0; value < 64; value++)
      swing[value] = settled_swing(value);
    for (int value = 0; value < 64; value++)
      $display("code %2d  settled swing %.4f V", value, swing[value]);
  endtask

  // ---------------------------------------------------------------------------
  // Threshold through the comparator offset
  // ---------------------------------------------------------------------------
  // Target t puts the threshold midway between the swings of codes t and
  // t + 1, and target 63 half a code step above full code. The bench moves
  // the threshold by an extra comparator offset, the hold less reference
  // margin of the static curve at that level, as IOFS in the offset resistor
  // would. Below the curve's first point the lookup is flat, so a lower
  // threshold is held at that point and the landing is judged there.

  int  target_code = 20;
  real asked_threshold;
  real threshold;

  function automatic real margin(input real level);
    return detector.lookup(level, 1'b1) - detector.lookup(level, 1'b0);
  endfunction

  function automatic real target_threshold(input int target);
    if (target >= 63)
      return swing[63] + 0.5 * (swing[63] - swing[62]);
    return 0.5 * (swing[target] + swing[target + 1]);
  endfunction

  task automatic set_target(input int target);
    target_code     = target;
    asked_threshold = target_threshold(target);
    threshold       = asked_threshold < detector.curve_amplitude[0]
                    ? detector.curve_amplitude[0] : asked_threshold;
    extra_offset    = margin(threshold) - detector.comparator_offset_v;
  endtask

  // ---------------------------------------------------------------------------
  // Crystal envelope
  // ---------------------------------------------------------------------------
  // First order toward the settled swing of the present code, with the time
  // constant envelope_ns, and the same decay while the amplifier is off.

  real envelope_ns = TAU_Q400_NS;

  initial begin
    real update_ns;
    real goal;
    forever begin
      update_ns = envelope_ns / 50.0 < 20.0 ? 20.0 : envelope_ns / 50.0;
      goal = (pd || bypass || $isunknown(code)) ? 0.0 : swing[code];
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
  // Helpers
  // ---------------------------------------------------------------------------

  int cycle = 0;
  int release_cycle;
  int full_code_end;
  always @(posedge clk) cycle++;

  always @(code)
    if (full_code_end < 0 && !pd && code === 6'b100000)
      full_code_end = cycle;

  `include "check_tasks.svh"

  function automatic int unit_cycles();
    return 4 << wait_code;
  endfunction

  // Waits of 1.5, 0.5, 2, 1.5, 1, 1 and 0.5 N, then the release synchroniser
  function automatic int freeze_cycles();
    return 8 * unit_cycles() + 2;
  endfunction

  task automatic mark_release();
    release_cycle = cycle;
    full_code_end = -1;
  endtask

  task automatic check_outputs(input string what, input int want_code, input bit want_ready);
    check(code === 6'(want_code) && ready === want_ready,
          $sformatf("%s: CODE=%0d READY=%b, expected %0d and %b", what, code, ready,
                    want_code, want_ready));
  endtask

  // Power-down long enough for the envelope to die, then an enable edge in
  // mid low phase
  task automatic enable_search(input int value, input int target, input real tau_ns);
    low_phase();
    pd = 1'b1;
    cycles(4);
    check_outputs("power-down", 0, 1'b0);
    wait_code   = 4'(value);
    envelope_ns = tau_ns;
    set_target(target);
    cycles(2 + int'(6.0 * tau_ns / PERIOD));
    low_phase();
    pd = 1'b0;
    mark_release();
  endtask

  // READY, or a time-out, and the cycles taken from the enable edge
  task automatic wait_ready(input int limit, output int taken);
    fork
      @(posedge ready);
      repeat (limit) @(posedge clk);
    join_any
    disable fork;
    taken = cycle - release_cycle;
    #1;
  endtask

  // The frozen code and READY must hold while the clock runs on
  task automatic check_held(input string what);
    logic [5:0] frozen_code = code;
    cycles(16);
    check(ready === 1'b1 && code === frozen_code,
          $sformatf("%s: CODE=%0d READY=%b 16 cycles after the freeze, expected %0d and 1",
                    what, code, ready, frozen_code));
  endtask

  // READY at the nominal freeze time, for envelopes that cross the
  // threshold inside the full-code wait
  task automatic check_freeze(input string what);
    int nominal = freeze_cycles();
    int taken;
    wait_ready(nominal + 64, taken);
    check(ready === 1'b1 && taken >= nominal && taken <= nominal + 2,
          $sformatf("%s: READY after %0d cycles, expected %0d", what, taken, nominal));
    check_held(what);
  endtask

  // ---------------------------------------------------------------------------
  // Landing at the crystal's envelope
  // ---------------------------------------------------------------------------
  // At tau0 the full-code phase can outlast its 1.5 N while the envelope
  // climbs to a high threshold, so READY is checked 6.5 N after the phase
  // ends. The landing is judged in volts: the settled swing of the frozen
  // code less the threshold must lie inside the window.

  localparam real WINDOW_LOW  = -0.085;
  localparam real WINDOW_HIGH = 0.03;

  int    landing_cases  = 0;
  int    landing_misses = 0;
  string missed [16];

  task automatic landing_case(input int value, input int target, input real tau_ns);
    string what = $sformatf("WAIT %0d, target %0d", value, target);
    int    searched;
    int    taken;
    int    after_full;
    real   error;
    bit    landed;
    string verdict;

    enable_search(value, target, tau_ns);
    #1 check_outputs($sformatf("%s, enable edge", what), 63, 1'b0);

    // Full code lasts at least 1.5 N, then 6.5 N of trials
    searched = 13 * unit_cycles() / 2;
    wait_ready(freeze_cycles() + int'(8.0 * tau_ns / PERIOD) + 64, taken);
    after_full = full_code_end < 0 ? -1 : cycle - full_code_end;
    check(full_code_end >= release_cycle + 3 * unit_cycles() / 2 + 2,
          $sformatf("%s: full code ended %0d cycles after enable, expected %0d or more",
                    what, full_code_end - release_cycle, 3 * unit_cycles() / 2 + 2));
    check(ready === 1'b1 && after_full >= searched && after_full <= searched + 2,
          $sformatf("%s: READY %0d cycles after full code, expected %0d", what,
                    after_full, searched));

    landing_cases++;
    if (ready !== 1'b1 || $isunknown(code)) begin
      landing_misses++;
      missed[value] = {missed[value], $sformatf(" %0d", target)};
      $display("landing WAIT %0d target %2d threshold %.4f V code none swing none error none MISS",
               value, target, threshold);
      return;
    end
    error  = swing[code] - threshold;
    landed = error >= WINDOW_LOW && error <= WINDOW_HIGH;
    verdict = landed ? "landed" : "MISS";
    if (!landed) begin
      landing_misses++;
      missed[value] = {missed[value], $sformatf(" %0d", target)};
    end
    if (threshold != asked_threshold)
      verdict = {verdict, " (threshold held at the first detector point)"};
    $display("landing WAIT %0d target %2d threshold %.4f V code %2d swing %.4f V error %+.4f V %s",
             value, target, threshold, code, swing[code], error, verdict);
  endtask

  task automatic landing_summary(input int value, input int count);
    string list = missed[value];
    if (list.len() == 0) list = " none";
    $display("landing WAIT %0d summary: %0d cases, misses at targets:%s", value, count, list);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  // Fast envelopes, amplitude steps in both orders
  int  sweep[] = '{0, 1, 5, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22,
                   23, 24, 25, 26, 27, 28, 31, 40, 48, 62};
  int  crossings_before;
  string cases;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    if (!$value$plusargs("cases=%s", cases)) $fatal(1, "fsm_bench: no +cases=short|long");

    reset_n   = 1'b0;
    pd        = 1'b1;
    bypass    = 1'b0;
    wait_code = 4'd1;
    #1 fill_swing_table();
    for (int target = 1; target < 63; target++)
      if (target_threshold(target) < detector.curve_amplitude[0])
        $display("target %0d: threshold %.4f V below the first detector point, held at %.4f V",
                 target, target_threshold(target), detector.curve_amplitude[0]);
    set_target(target_code);
    cycles(3);
    low_phase();
    reset_n = 1'b1;

    if (cases == "long") begin
      long_cases();
      finish();
    end else if (cases != "short")
      $fatal(1, "fsm_bench: unknown +cases=%s", cases);

    // Crystal envelope, every target at WAIT 1 to 3
    for (int value = 1; value <= 3; value++) begin
      for (int target = 1; target <= 62; target++)
        landing_case(value, target, TAU_Q400_NS);
      landing_summary(value, 62);
    end

    // Sequencing at fast envelopes, WAIT 1 and 2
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

  // Long time bases
  // Built on their own with a coarser detector step, because milliseconds of
  // search at the 20 ns step take minutes, and a 1 us step is still a small
  // part of the shortest wait of 2,048 cycles.
  int long_targets[] = '{3, 8, 16, 19, 20, 24, 32, 48, 62};

  task automatic long_cases();
    foreach (long_targets[index])
      landing_case(9, long_targets[index], TAU_Q50K_NS);
    landing_summary(9, long_targets.size());

    crossings_before = rising + falling;
    enable_search(15, 19, 0.05 * (4 << 15) * PERIOD);
    #1 check_outputs("WAIT 15, target 19, enable edge", 63, 1'b0);
    check_freeze("WAIT 15, target 19");
    check(rising + falling > crossings_before, "WAIT 15: no threshold crossing inside a trial");
  endtask

  task automatic finish();
    $display("failures = %0d", failed);
    $display("checks = %0d", passed + failed);
    $display("landing_misses = %0d", landing_misses);
    $display("landing_cases = %0d", landing_cases);
    $finish(0);
  endtask

endmodule
