// ---------------------------------------------------------------------------
// fsm_reset.sv  Unknown-output test of the synthesised search logic
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module fsm_reset;

  localparam real PERIOD = 500.0;

  logic       clk = 1'b0;
  logic       reset_n;
  logic       pd;
  logic       bypass;
  logic [3:0] wait_code = 4'd1;
  logic       cmp = 1'b0;
  logic [5:0] code;
  logic       ready;

  string case_name;
  bit    armed    = 1'b0;
  int    unknowns = 0;
  logic  searched;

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

  // Comparator stand-in, high above code 24
  always @(code) cmp <= #150 code > 6'd24;

  // ---------------------------------------------------------------------------
  // Unknown outputs
  // ---------------------------------------------------------------------------
  // The outputs of both parts are watched, the pins and the signals between
  // the parts, at every change and 100 ns after every clock edge.

  wire [15:0] outputs = {code, ready, dut.enable, dut.search_code, dut.frozen,
                         dut.alive};

  task automatic sample(input string when);
    if (armed && $isunknown(outputs)) begin
      unknowns++;
      if (unknowns <= 5)
        $display("%s: unknown output at %t (%s), CODE=%b READY=%b ENABLE=%b",
                 case_name, $time, when, code, ready, dut.enable);
    end
  endtask

  always @(outputs) #1 sample("change");
  always @(clk) #100 sample("clock");

  // ---------------------------------------------------------------------------
  // Power-up cases
  // ---------------------------------------------------------------------------
  // Each run powers up once, with every flip-flop unknown. The case "none"
  // asserts no reset and must show unknown outputs, which proves that the
  // kit models and this test can see them at all.

  task automatic low_phase();
    @(negedge clk);
    #(PERIOD / 4);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("fsm_reset: no +case given");
      $finish(1);
    end

    reset_n = 1'b1;
    pd      = 1'b0;
    bypass  = 1'b0;
    // Icarus can not take a string as a case expression.
    if      (case_name == "pd_high")      pd = 1'b1;
    else if (case_name == "pd_and_reset") {pd, reset_n} = 2'b10;
    else if (case_name == "reset_n")      reset_n = 1'b0;
    else if (case_name == "bypass")       bypass = 1'b1;
    else if (case_name != "none") begin
      $display("fsm_reset: unknown case %s", case_name);
      $finish(1);
    end

    // reset settles within the time step, so watching starts 1 ns in
    #1 armed = 1'b1;
    repeat (3) @(posedge clk);

    // release in mid low phase, PD last where both are asserted
    low_phase();
    reset_n = 1'b1;
    bypass  = 1'b0;
    repeat (2) @(posedge clk);
    low_phase();
    pd = 1'b0;

    // whole search at WAIT 1, then a power-down
    repeat (8 * 8 + 20) @(posedge clk);
    searched = ready;
    low_phase();
    pd = 1'b1;
    repeat (3) @(posedge clk);

    $display("case %s unknowns %0d ready %b", case_name, unknowns, searched);
    $finish(0);
  end

endmodule
