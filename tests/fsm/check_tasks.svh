// ---------------------------------------------------------------------------
// check_tasks.svh  Shared check and clock helpers of the FSM testbenches
// ---------------------------------------------------------------------------
// Included inside a testbench module that declares passed, failed, clk and
// PERIOD.

task automatic check(input bit ok, input string what);
  if (ok) passed++;
  else begin
    failed++;
    $display("FAIL %t: %s", $time, what);
  end
endtask

task automatic low_phase();
  @(negedge clk);
  #(PERIOD / 4);
endtask

task automatic cycles(input int count);
  repeat (count) @(posedge clk);
  #(PERIOD / 4);
endtask
