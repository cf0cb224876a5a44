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
  logic       cmp_in;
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
    .CMP     (cmp_in),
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

  // Comparator override
  // Cases that need a comparator the detector model can not give (a false
  // high after the enable edge, a crystal that never starts) drive CMP here.
  bit   forcing    = 1'b0;
  logic cmp_forced = 1'b0;

  assign cmp_in = forcing ? cmp_forced : cmp;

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
  // A dormant crystal stays at rest whatever the code, for a late start.

  real envelope_ns = TAU_Q400_NS;
  bit  dormant     = 1'b0;

  initial begin
    real update_ns;
    real goal;
    forever begin
      update_ns = envelope_ns / 50.0 < 20.0 ? 20.0 : envelope_ns / 50.0;
      goal = (pd || bypass || dormant || $isunknown(code)) ? 0.0 : swing[code];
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
  int trip_cycle;
  int ready_cycle;
  always @(posedge clk) cycle++;

  always @(code)
    if (full_code_end < 0 && !pd && code === 6'b100000)
      full_code_end = cycle;

  // Comparator record of the full-code phase
  // The last rise, the first fall (the end of the detector's own high after
  // the enable edge) and the time the envelope crosses the threshold
  realtime release_time;
  realtime early_high_end;
  realtime crossing_time;
  int      cmp_rises;

  always @(posedge cmp_in)
    if (!pd && !bypass && reset_n) begin
      cmp_rises++;
      if (full_code_end < 0) trip_cycle = cycle;
    end

  always @(negedge cmp_in)
    if (full_code_end < 0 && !pd && !bypass && reset_n && early_high_end < 0.0)
      early_high_end = $realtime - release_time;

  always @(amplitude)
    if (full_code_end < 0 && crossing_time < 0.0 && amplitude > threshold)
      crossing_time = $realtime - release_time;

  // Comparator samples on the search edges, from the third edge after the
  // release. CMP never moves on a clock edge in this bench. Full code must
  // end two edges after the second of two high samples in a row.
  int edges;
  int highs_in_row;
  int pair_edge;

  always @(posedge clk) begin
    edges++;
    if (edges >= 3 && pair_edge < 0) begin
      highs_in_row = cmp_in === 1'b1 ? highs_in_row + 1 : 0;
      if (highs_in_row == 2) pair_edge = edges;
    end
  end

  `include "check_tasks.svh"

  function automatic int unit_cycles();
    return 4 << wait_code;
  endfunction

  // Trial waits of 0.5, 2, 1.5, 1, 1 and 0.5 N after full code
  function automatic int search_cycles();
    return 13 * unit_cycles() / 2;
  endfunction

  function automatic int expected_full_code_end();
    return pair_edge < 0 ? -1 : release_cycle + pair_edge + 2;
  endfunction

  task automatic mark_release();
    release_cycle = cycle;
    full_code_end = -1;
    trip_cycle    = (cmp_in === 1'b1) ? cycle : -1;
    cmp_rises     = 0;
    edges         = 0;
    highs_in_row  = 0;
    pair_edge     = -1;
    release_time   = $realtime;
    early_high_end = -1.0;
    crossing_time  = -1.0;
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

  // Full code ends two samples after the first trip, and READY follows the
  // trials. The limit covers a trip as late as the time-out given.
  task automatic check_search(input string what, input int late_cycles = 0);
    int taken;
    int after_full;
    wait_ready(late_cycles + 8 * unit_cycles() + 64, taken);
    ready_cycle = cycle;
    after_full = full_code_end < 0 ? -1 : cycle - full_code_end;
    check(pair_edge >= 0 && full_code_end == expected_full_code_end(),
          $sformatf("%s: full code ended %0d cycles after enable, expected %0d (second high sample at edge %0d)",
                    what, full_code_end - release_cycle, expected_full_code_end() - release_cycle,
                    pair_edge));
    check(ready === 1'b1 && after_full >= search_cycles() && after_full <= search_cycles() + 2,
          $sformatf("%s: READY %0d cycles after full code, expected %0d", what, after_full,
                    search_cycles()));
  endtask

  task automatic check_freeze(input string what, input int late_cycles = 0);
    check_search(what, late_cycles);
    check_held(what);
  endtask

  // ---------------------------------------------------------------------------
  // Landing at the crystal's envelope
  // ---------------------------------------------------------------------------
  // The landing is judged in volts: the settled swing of the frozen code less
  // the threshold must lie inside the window.

  localparam real WINDOW_LOW  = -0.085;
  localparam real WINDOW_HIGH = 0.03;

  int    landing_cases  = 0;
  int    landing_misses = 0;
  string missed [16];

  task automatic landing_case(input int value, input int target, input real tau_ns);
    string what = $sformatf("WAIT %0d, target %0d", value, target);

    enable_search(value, target, tau_ns);
    #1 check_outputs($sformatf("%s, enable edge", what), 63, 1'b0);
    check_search(what, int'(8.0 * tau_ns / PERIOD));
    judge_landing(value, target);
  endtask

  // Sweep landing, counted in the misses
  task automatic judge_landing(input int value, input int target);
    real   error;
    bit    landed;
    string verdict;
    string fall;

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
    fall = "none";
    if (early_high_end >= 0.0) fall = $sformatf("%.2f us", early_high_end / 1000.0);
    $display("  full code ended after %0d cycles, last rise of CMP in cycle %0d, threshold crossed at %.2f us, first fall of CMP at %s",
             full_code_end - release_cycle, trip_cycle - release_cycle, crossing_time / 1000.0,
             fall);
  endtask

  // Landing of a sequencing case, a check of its own outside the sweep
  task automatic check_landing(input string what);
    real error = $isunknown(code) ? 1.0e9 : swing[code] - threshold;
    check(ready === 1'b1 && error >= WINDOW_LOW && error <= WINDOW_HIGH,
          $sformatf("%s: landed at code %0d, %+.4f V from the threshold", what, code, error));
    $display("case %s: code %0d, error %+.4f V", what, code, error);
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

  // PD falling edges after a rising CLK edge, ns
  real false_high_phases[] = '{20.0, 100.0, 200.0, 300.0, 400.0, 480.0};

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

    // Comparator high on a fast rise
    // The 400 ns envelope rises 13 times faster than the crystal's, and the
    // detector's reference lags it far enough that the comparator reads high
    // below a threshold that full code never reaches. Full code ends on it.
    enable_search(1, 63, 400.0);
    check_freeze("target 63 at 400 ns, comparator high on the rise");
    $display("case target 63 at 400 ns: comparator low again %.2f us after the enable edge, full code ended %0d cycles after the enable edge, frozen at code %0d",
             early_high_end / 1000.0, full_code_end - release_cycle, code);

    // Comparator never high at full code
    enable_search(1, 63, TAU_Q400_NS);
    cycles(24 * unit_cycles());
    check(cmp_rises == 0, $sformatf("target 63 at tau0: comparator rose %0d times", cmp_rises));
    check_outputs("target 63 at tau0, full code never above", 63, 1'b0);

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
    #1 check_outputs("RESET_N in mid-search", 32, 1'b0);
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

    // Enable-edge and reset cases at the crystal's envelope
    running_crystal_case("running crystal at the release", 80);
    running_crystal_case("RESET_N held 200 us", 400);
    foreach (false_high_phases[index])
      false_high_case(false_high_phases[index], 940.0);
    false_high_case(480.0, 1120.0);
    slow_start_case();
    full_code_pulse_case("PD");
    full_code_pulse_case("BYPASS");

    finish();
  end

  // ---------------------------------------------------------------------------
  // Enable-edge and reset cases
  // ---------------------------------------------------------------------------

  // Outputs that must hold while a case waits
  bit         watching = 1'b0;
  logic [5:0] watch_code;
  logic       watch_ready;
  int         watch_moves;

  always @(code, ready, posedge clk)
    if (watching && (code !== watch_code || ready !== watch_ready))
      watch_moves++;

  task automatic watch(input int want_code, input bit want_ready);
    watch_code    = 6'(want_code);
    watch_ready   = want_ready;
    watch_moves   = 0;
    watching      = 1'b1;
  endtask

  task automatic end_watch(input string what);
    watching = 1'b0;
    check(watch_moves == 0,
          $sformatf("%s: outputs left CODE=%0d READY=%b %0d times", what, watch_code,
                    watch_ready, watch_moves));
  endtask

  // RESET_N low with PD low runs the core at code 32, so the crystal is
  // running and the comparator high when the search is released.
  task automatic running_crystal_case(input string what, input int hold_cycles);
    low_phase();
    pd      = 1'b1;
    reset_n = 1'b0;
    cycles(4);
    check_outputs($sformatf("%s, power-down", what), 0, 1'b0);
    wait_code   = 4'd2;
    envelope_ns = TAU_Q400_NS;
    set_target(20);
    cycles(2 + int'(6.0 * envelope_ns / PERIOD));
    low_phase();
    pd = 1'b0;
    #1 check_outputs($sformatf("%s, enable edge", what), 32, 1'b0);
    watch(32, 1'b0);
    cycles(hold_cycles);
    end_watch($sformatf("%s, held", what));
    check(cmp_in === 1'b1, $sformatf("%s: comparator low at the release", what));

    low_phase();
    reset_n = 1'b1;
    mark_release();
    #1 check_outputs($sformatf("%s, released", what), 63, 1'b0);
    check_freeze(what);
    $display("case %s: full code ended %0d cycles after the release, READY after %0d",
             what, full_code_end - release_cycle, ready_cycle - release_cycle);
    check_landing(what);
  endtask

  // False high after the enable edge
  // CMP is held high from PD falling for length_ns, then handed back to the
  // detector model, which reads low until the crystal trips. PD falls
  // offset_ns after a rising CLK edge.
  task automatic false_high_case(input real offset_ns, input real length_ns);
    string what = $sformatf("false high of %.0f ns, PD falls %.0f ns after CLK rises",
                            length_ns, offset_ns);
    realtime fall_time;
    realtime sample_times[2];

    low_phase();
    pd = 1'b1;
    cycles(4);
    wait_code   = 4'd2;
    envelope_ns = TAU_Q400_NS;
    set_target(20);
    cycles(2 + int'(6.0 * envelope_ns / PERIOD));

    @(posedge clk);
    #(offset_ns);
    forcing    = 1'b1;
    cmp_forced = 1'b1;
    pd         = 1'b0;
    fall_time  = $realtime;
    mark_release();
    fork
      begin
        @(posedge dut.search.search_clk) sample_times[0] = $realtime;
        @(posedge dut.search.search_clk) sample_times[1] = $realtime;
      end
      begin
        #(length_ns);
        check(cmp === 1'b0, $sformatf("%s: detector already high at the hand-over", what));
        forcing    = 1'b0;
        trip_cycle = (cmp_in === 1'b1) ? cycle : -1;
      end
    join

    check_freeze(what);
    $display("case %s: samples %.0f and %.0f ns after PD falls, second sample %.0f ns after the false high ends, full code ended %0d cycles after the first real trip",
             what, sample_times[0] - fall_time, sample_times[1] - fall_time,
             sample_times[1] - fall_time - length_ns, full_code_end - trip_cycle);
    check_landing(what);
  endtask

  // Crystal at rest until well past 1.5 N
  task automatic slow_start_case();
    string what = "slow start";
    int    late = 10 * 16;

    dormant = 1'b1;
    enable_search(2, 20, TAU_Q400_NS);
    #1 check_outputs($sformatf("%s, enable edge", what), 63, 1'b0);
    watch(63, 1'b0);
    cycles(late);
    end_watch($sformatf("%s, crystal at rest", what));
    dormant = 1'b0;
    check_freeze(what, late);
    $display("case %s: comparator rose %0d cycles after enable, READY %0d cycles after that rise, expected %0d",
             what, trip_cycle - release_cycle, ready_cycle - trip_cycle, 4 + search_cycles());
    check_landing(what);
  endtask

  // PD or BYPASS pulse while full code still waits for the trip
  task automatic full_code_pulse_case(input string pin);
    string what = $sformatf("%s pulse inside full code", pin);

    enable_search(2, 30, TAU_Q400_NS);
    cycles(6);
    check(code === 6'd63 && pair_edge < 0,
          $sformatf("%s: full code already ending", what));
    low_phase();
    if (pin == "PD") pd = 1'b1;
    else             bypass = 1'b1;
    #1;
    if (pin == "PD") watch(0, 1'b0);
    else             watch(63, 1'b1);
    cycles(3);
    end_watch($sformatf("%s, asserted", what));
    low_phase();
    if (pin == "PD") pd = 1'b0;
    else             bypass = 1'b0;
    mark_release();
    #1 check_outputs($sformatf("%s, released", what), 63, 1'b0);
    check_freeze(what);
    check_landing(what);
  endtask

  // Long time bases
  // Built on their own with a coarser detector step, because milliseconds of
  // search at the 20 ns step take minutes, and a 1 us step is still a small
  // part of the shortest wait of 2,048 cycles.
  int long_targets[] = '{3, 8, 16, 19, 20, 24, 32, 48, 62};

  task automatic long_cases();
    foreach (long_targets[index])
      landing_case(9, long_targets[index], TAU_Q50K_NS);
    landing_summary(9, long_targets.size());

    // No start for the old 8 N freeze time at WAIT 9, then a late one
    dormant    = 1'b1;
    forcing    = 1'b1;
    cmp_forced = 1'b0;
    enable_search(9, 20, TAU_Q50K_NS);
    #1 check_outputs("no start, enable edge", 63, 1'b0);
    watch(63, 1'b0);
    cycles(8 * unit_cycles() + 2);
    end_watch("no start, 8.2 ms");
    forcing = 1'b0;
    dormant = 1'b0;
    check_freeze("no start, late trip", int'(8.0 * TAU_Q50K_NS / PERIOD));
    check_landing("no start, late trip");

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
