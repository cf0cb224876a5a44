// ---------------------------------------------------------------------------
// aurvex_model.sv  Closed loop of crystal, detector and search logic
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module aurvex_model;

  localparam real CLOCK_NS  = 500.0;
  localparam real RESET_NS  = 500.0;
  localparam real ENABLE_NS = 1000.0;

  logic       clk     = 1'b0;
  logic       reset_n;
  logic       pd;
  logic       bypass;
  logic [3:0] wait_code;
  logic       cmp;
  logic [5:0] code;
  logic [5:0] drive_code;
  logic       ready;
  real        amplitude;

  int  forced_code = -1;
  real forced_at_ns;
  real stop_us;
  real trace_ns    = 100.0;
  int  wait_value;
  int  trace       = 0;
  string trace_path;

  real first_change_ns = -1.0;
  real freeze_ns       = -1.0;

  // -------------------------------------------------------------------------
  // Search logic, crystal and detector
  // -------------------------------------------------------------------------

  aurvex_logic logic_top (
    .CLK     (clk),
    .RESET_N (reset_n),
    .PD      (pd),
    .BYPASS  (bypass),
    .WAIT    (wait_code),
    .CMP     (cmp),
    .CODE    (code),
    .READY   (ready)
  );

  // A forced code replays the transistor comparison run: full code up to
  // forced_at_ns, then the given code.
  assign drive_code = forced_code < 0 ? code
                    : $realtime < forced_at_ns ? 6'd63 : 6'(forced_code);

  aurvex_crystal crystal (
    .pd        (pd),
    .bypass    (bypass),
    .code      (drive_code),
    .amplitude (amplitude)
  );

  aurvex_detector detector (
    .amplitude    (amplitude),
    .enable       (!pd && !bypass),
    .extra_offset (0.0),
    .cmp          (cmp)
  );

  // -------------------------------------------------------------------------
  // Stimulus
  // -------------------------------------------------------------------------

  always #(CLOCK_NS / 2.0) clk = ~clk;

  initial begin
    if (!$value$plusargs("wait=%d", wait_value) || wait_value < 1 || wait_value > 15)
      $fatal(1, "aurvex_model: +wait=1..15 is required");
    if (!$value$plusargs("stop_us=%f", stop_us) || stop_us <= ENABLE_NS * 1.0e-3)
      $fatal(1, "aurvex_model: +stop_us=TIME after the enable edge is required");
    if ($value$plusargs("force_code=%d", forced_code)) begin
      if (forced_code < 0 || forced_code > 63)
        $fatal(1, "aurvex_model: +force_code out of range");
      if (!$value$plusargs("force_at_ns=%f", forced_at_ns))
        $fatal(1, "aurvex_model: +force_code needs +force_at_ns");
    end
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0)
        $fatal(1, "aurvex_model: can not write %s", trace_path);
    end
    wait_code = 4'(wait_value);

    // Pins are driven from 1 ns on, so that the logic's asynchronous
    // resets see their falling edges after every process has started.
    #1;
    reset_n = 1'b0;
    pd      = 1'b1;
    bypass  = 1'b0;

    #(RESET_NS - 1.0) reset_n = 1'b1;
    #(ENABLE_NS - RESET_NS) pd = 1'b0;
  end

  // -------------------------------------------------------------------------
  // Records
  // -------------------------------------------------------------------------

  always @(code)
    if (!pd && first_change_ns < 0.0 && code != 6'd63 && code !== 6'bx)
      first_change_ns = $realtime;

  always @(posedge ready)
    if (!pd && freeze_ns < 0.0)
      freeze_ns = $realtime;

  initial begin
    #1;
    if (trace != 0)
      forever begin
        $fdisplay(trace, "%.1f %.6e %0d %0d %0d", $realtime, amplitude, drive_code, cmp, ready);
        #(trace_ns);
      end
  end

  initial begin
    #1;
    #(ENABLE_NS - 1.0 + stop_us * 1.0e3);
    $display("model enable_ns %.1f", ENABLE_NS);
    $display("model first_change_ns %.1f", first_change_ns);
    $display("model freeze_ns %.1f", freeze_ns);
    $display("model code %0d", code);
    $display("model drive_code %0d", drive_code);
    $display("model amplitude_v %.6f", amplitude);
    if (trace != 0)
      $fclose(trace);
    $finish;
  end

endmodule
