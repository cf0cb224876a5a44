// ---------------------------------------------------------------------------
// fsm_tb.sv  Self-checking sequencing test of the search logic
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module fsm_tb;

  localparam real PERIOD = 500.0;

  logic       clk = 1'b0;
  logic       reset_n;
  logic       pd;
  logic       bypass;
  logic [3:0] wait_code;
  logic       cmp;
  logic [5:0] code;
  logic       ready;

  int passed    = 0;
  int failed    = 0;
  int unknowns  = 0;
  bit armed     = 1'b0;
  int cycle     = 0;
  int release_cycle;
  int changes[$];

  // Stand-in amplitude, rising with the code
  real threshold = 0.5;
  bit  hold_low  = 1'b0;

  function automatic real amplitude(input int value);
    return 0.20 + 0.02 * value;
  endfunction

  function automatic int expected_code(input real level);
    int best = 0;
    for (int value = 0; value < 64; value++)
      if (amplitude(value) <= level) best = value;
    return best;
  endfunction

  // Comparator delay well below one clock period
  always @(code, threshold, hold_low)
    cmp <= #150 !hold_low && amplitude(code) > threshold;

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

  always #(PERIOD / 2) clk = ~clk;
  always @(posedge clk) cycle++;

  // Unknown outputs
  always @(code, ready)
    if (armed && (^{code, ready} === 1'bx)) begin
      unknowns++;
      $display("FAIL %t: unknown output CODE=%b READY=%b", $time, code, ready);
    end

  always @(posedge clk)
    if (armed && (^{code, ready} === 1'bx)) unknowns++;

  always @(code) changes.push_back(cycle - release_cycle);

  // Helpers
  `include "check_tasks.svh"

  function automatic int unit(input int value);
    return 4 << value;
  endfunction

  task automatic mark_release();
    release_cycle = cycle;
    changes.delete();
  endtask

  task automatic check_restart(input string what);
    check(code == 6'd63 && ready == 1'b0,
          $sformatf("%s: CODE=%0d READY=%b, expected full code and not ready",
                    what, code, ready));
  endtask

  task automatic check_reset_held(input string what);
    check(code == 6'd32 && ready == 1'b0,
          $sformatf("%s: CODE=%0d READY=%b, expected code 32 and not ready",
                    what, code, ready));
  endtask

  task automatic check_isolated(input string what);
    check(code == 6'd0 && ready == 1'b0,
          $sformatf("%s: CODE=%0d READY=%b, expected both low in power-down",
                    what, code, ready));
  endtask

  // Switched supply still down, seen by the always-on release
  task automatic supply_down();
    force dut.alive = 1'b0;
  endtask

  task automatic supply_up();
    release dut.alive;
  endtask

  // Cycles from a release to the freeze with the comparator already high.
  // The first search edge is the third after the release, and full code ends
  // on the edge after the trip has been seen on two synchronised samples.
  function automatic int freeze_edges(input int value);
    return 6 + 13 * unit(value) / 2;
  endfunction

  // Waits for READY after a release and checks time and code
  task automatic check_freeze(input string what, input int edges = -1);
    int nominal = freeze_edges(wait_code);
    int taken;
    fork
      @(posedge ready);
      repeat (nominal + 200) @(posedge clk);
    join_any
    disable fork;
    taken = cycle - release_cycle;

    // READY and CODE leave the same clock edge through gates of their own,
    // so CODE is read once that time step has settled.
    #1;
    if (edges < 0) edges = nominal;
    check(ready === 1'b1, $sformatf("%s: READY never rose", what));
    check(taken >= edges && taken <= edges + 2,
          $sformatf("%s: froze after %0d cycles, expected %0d", what, taken, edges));
    check(code == expected_code(threshold),
          $sformatf("%s: froze at code %0d, expected %0d", what, code,
                    expected_code(threshold)));
  endtask

  task automatic check_held(input string what);
    logic [5:0] frozen_code = code;
    cycles(3 * unit(wait_code));
    check(code == frozen_code && ready == 1'b1,
          $sformatf("%s: code or READY moved after the freeze", what));
  endtask

  // Power-down, then release at mid low phase
  task automatic enable_search(input int value, input real level);
    low_phase();
    pd        = 1'b1;
    wait_code = 4'(value);
    threshold = level;
    cycles(2);
    check_isolated("power-down");
    low_phase();
    pd = 1'b0;
    mark_release();
    #1 check_restart("enable edge");
  endtask

  task automatic pulse(input string pin, input int edge_index, input real width);
    cycles(edge_index - (cycle - release_cycle));
    if (pin == "PD") pd = 1'b1;
    else             reset_n = 1'b0;
    #1 check(ready == 1'b0 && code == (pin == "PD" ? 6'd0 : 6'd32),
             $sformatf("%s pulse at cycle %0d: did not reset or isolate", pin,
                       edge_index));
    #(width - 1.0);
    if (pin == "PD") pd = 1'b0;
    else             reset_n = 1'b1;
    mark_release();
    #1 check_restart($sformatf("%s pulse at cycle %0d, after release", pin, edge_index));
    check_freeze($sformatf("%s pulse at cycle %0d", pin, edge_index));
  endtask

  // Releases the comparator and checks the trial of code 32 four edges
  // later, then the freeze 6.5 N after it
  task automatic check_trip(input string what);
    int high_cycle;
    hold_low = 1'b0;
    high_cycle = cycle - release_cycle;
    @(code);
    check(code == 6'd32 && cycle - release_cycle == high_cycle + 4,
          $sformatf("%s: trial 32 at cycle %0d, comparator high at %0d",
                    what, cycle - release_cycle, high_cycle));
    check_freeze(what, cycle - release_cycle + 13 * unit(2) / 2);
  endtask

  // Code changes of a WAIT 2 search, in cycles after the release
  int  starts[6] = '{6, 14, 46, 70, 86, 102};
  real levels[]  = '{0.19, 0.21, 0.23, 0.41, 0.51, 0.53, 0.65, 0.83, 0.85, 1.15,
                     1.45};

  // Sequence
  initial begin
    $timeformat(-9, 0, " ns", 0);

    reset_n   = 1'b0;
    pd        = 1'b1;
    bypass    = 1'b0;
    wait_code = 4'd2;
    #1 armed = 1'b1;

    // Power-up, PD released before RESET_N
    cycles(3);
    check_isolated("reset and power-down");
    low_phase();
    pd = 1'b0;
    cycles(4);
    check_reset_held("RESET_N still low");
    cycles(5 * unit(2));
    check_reset_held("RESET_N still low, five units on");
    low_phase();
    reset_n = 1'b1;
    mark_release();
    #1 check_restart("RESET_N released");
    check_freeze("PD before RESET_N");

    // Full code at the release itself, then the trials
    check(changes.size() > 0 && changes[0] == 0,
          $sformatf("RESET_N released: first code change at cycle %0d, expected 0",
                    changes.size() > 0 ? changes[0] : -1));
    foreach (starts[index])
      check(changes.size() > index + 1 && changes[index + 1] == starts[index],
            $sformatf("tapered waits: change %0d at cycle %0d, expected %0d",
                      index, changes.size() > index + 1 ? changes[index + 1] : -1,
                      starts[index]));
    check_held("PD before RESET_N");

    // Power-up, RESET_N released before PD
    low_phase();
    reset_n = 1'b0;
    pd      = 1'b1;
    cycles(3);
    low_phase();
    reset_n = 1'b1;
    cycles(4);
    check_isolated("PD still high");
    low_phase();
    pd = 1'b0;
    mark_release();
    check_freeze("RESET_N before PD");

    // Two enables after a freeze
    for (int index = 0; index < 2; index++) begin
      enable_search(2, 0.51);
      check_freeze($sformatf("enable %0d after a freeze", index + 1));
      check_held($sformatf("enable %0d after a freeze", index + 1));
    end

    // Threshold sweep, WAIT 1 and 2
    foreach (levels[index]) begin
      enable_search(1, levels[index]);
      check_freeze($sformatf("WAIT 1, threshold %.2f V", levels[index]));
    end
    foreach (levels[index]) begin
      enable_search(2, levels[index]);
      check_freeze($sformatf("WAIT 2, threshold %.2f V", levels[index]));
    end

    // Longer time base
    enable_search(3, 0.65);
    check_freeze("WAIT 3");

    // PD and RESET_N pulses inside the full-code phase
    enable_search(2, 0.53);
    pulse("PD", 4, 1.3 * PERIOD);
    enable_search(2, 0.53);
    pulse("RESET_N", 4, 1.3 * PERIOD);

    // PD pulse inside every trial, short and long
    foreach (starts[index]) begin
      enable_search(2, 0.53);
      pulse("PD", starts[index] + 3, index % 2 ? 50.0 : 1.3 * PERIOD);
    end

    // RESET_N in mid-search
    foreach (starts[index]) begin
      if (index % 2) continue;
      enable_search(2, 0.41);
      pulse("RESET_N", starts[index] + 5, 0.8 * PERIOD);
    end
    enable_search(2, 0.41);
    pulse("RESET_N", 12, 0.8 * PERIOD);

    // Bypass in mid-search, then left
    enable_search(2, 0.65);
    cycles(70);
    bypass = 1'b1;
    #1 check(ready == 1'b1 && code == 6'd63, "bypass entered: READY low or code kept");
    cycles(20);
    check(ready == 1'b1 && code == 6'd63, "bypass held: READY low or code moved");
    pd = 1'b1;
    #1 check(ready == 1'b0, "bypass with PD high: READY high");
    cycles(3);
    pd = 1'b0;
    #1 check(ready == 1'b1, "bypass after PD: READY low");
    cycles(3);
    low_phase();
    bypass = 1'b0;
    mark_release();
    #1 check_restart("bypass left");
    cycles(3);
    check_restart("bypass left, synchroniser");
    check_freeze("after bypass");

    // Bypass after a freeze
    low_phase();
    bypass = 1'b1;
    #1 check(ready == 1'b1 && code == 6'd63, "bypass after a freeze");
    cycles(5);
    low_phase();
    bypass = 1'b0;
    mark_release();
    #1 check_restart("bypass after a freeze, left");
    check_freeze("bypass after a freeze, search");

    // Slow start, comparator low long past 1.5 N
    hold_low = 1'b1;
    enable_search(2, 0.53);
    cycles(2 + 3 * unit(2) / 2 + 2);
    check_restart("slow start, 1.5 N after the release");
    cycles(4 * unit(2));
    check_restart("slow start, four units later");
    check_trip("slow start");

    // One high sample inside the full-code phase, then a real trip
    hold_low = 1'b1;
    enable_search(2, 0.53);
    cycles(10);
    low_phase();
    hold_low = 1'b0;
    low_phase();
    hold_low = 1'b1;
    cycles(8);
    check_restart("one high sample");
    check_trip("one high sample");

    // Comparator that never reads high
    hold_low = 1'b1;
    enable_search(1, 0.53);
    cycles(20 * unit(1));
    check_restart("comparator never high");
    hold_low = 1'b0;

    // PD and BYPASS, released in both orders
    for (int order = 0; order < 2; order++) begin
      low_phase();
      pd     = 1'b1;
      bypass = 1'b1;
      cycles(3);
      check_isolated($sformatf("PD and BYPASS, order %0d", order));
      low_phase();
      if (order == 0) begin
        pd = 1'b0;
        #1 check(ready == 1'b1 && code == 6'd63, "PD left in bypass: READY low or code moved");
        cycles(4);
        check(ready == 1'b1 && code == 6'd63, "bypass after PD, held");
        low_phase();
        bypass = 1'b0;
      end else begin
        bypass = 1'b0;
        cycles(4);
        check_isolated("BYPASS left in power-down");
        low_phase();
        pd = 1'b0;
      end
      mark_release();
      #1 check_restart($sformatf("PD and BYPASS, order %0d, released", order));
      check_freeze($sformatf("PD and BYPASS, order %0d", order));
    end

    // RESET_N and BYPASS, released in both orders
    for (int order = 0; order < 2; order++) begin
      low_phase();
      reset_n = 1'b0;
      bypass  = 1'b1;
      #1 check(ready == 1'b1 && code == 6'd32,
               $sformatf("RESET_N in bypass: CODE=%0d READY=%b, expected 32 and 1", code,
                         ready));
      cycles(3);
      low_phase();
      if (order == 0) begin
        reset_n = 1'b1;
        cycles(4);
        check(ready == 1'b1 && code == 6'd63, "RESET_N left in bypass");
        low_phase();
        bypass = 1'b0;
      end else begin
        bypass = 1'b0;
        cycles(4);
        check_reset_held("BYPASS left with RESET_N low");
        low_phase();
        reset_n = 1'b1;
      end
      mark_release();
      #1 check_restart($sformatf("RESET_N and BYPASS, order %0d, released", order));
      check_freeze($sformatf("RESET_N and BYPASS, order %0d", order));
    end

    // Switched supply late after the enable edge
    low_phase();
    pd = 1'b1;
    supply_down();
    cycles(3);
    check_isolated("supply down");
    low_phase();
    pd = 1'b0;
    cycles(6);
    check_restart("supply still down after the enable edge");
    low_phase();
    supply_up();
    mark_release();
    #1 check_restart("supply up");
    check_freeze("supply up late");

    // PD pulse shorter than a clock period after a freeze
    cycles(5);
    low_phase();
    pd = 1'b1;
    #1 check_isolated("short PD pulse after a freeze");
    #(0.4 * PERIOD);
    pd = 1'b0;
    mark_release();
    #1 check_restart("short PD pulse after a freeze, released");
    check_freeze("short PD pulse after a freeze");

    check(unknowns == 0, $sformatf("%0d unknown outputs after reset", unknowns));
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
