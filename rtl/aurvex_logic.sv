// ---------------------------------------------------------------------------
// aurvex_logic.sv  Search logic, switched and always-on parts
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module aurvex_logic (
  input  logic       CLK,
  input  logic       RESET_N,
  input  logic       PD,
  input  logic       BYPASS,
  input  logic [3:0] WAIT,
  input  logic       CMP,
  output logic [5:0] CODE,
  output logic       READY
);

  wire        enable;
  wire        alive;
  wire  [5:0] search_code;
  wire        frozen;

  // Switched supply
  aurvex_fsm search (
    .CLK    (CLK),
    .ENABLE (enable),
    .WAIT   (WAIT),
    .CMP    (CMP),
    .CODE   (search_code),
    .FROZEN (frozen),
    .ALIVE  (alive)
  );

  // Always on
  aurvex_aon always_on (
    .CLK         (CLK),
    .RESET_N     (RESET_N),
    .PD          (PD),
    .BYPASS      (BYPASS),
    .ALIVE       (alive),
    .SEARCH_CODE (search_code),
    .FROZEN      (frozen),
    .ENABLE      (enable),
    .CODE        (CODE),
    .READY       (READY)
  );

endmodule
