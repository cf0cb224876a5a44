// ---------------------------------------------------------------------------
// fsm_cosim.sv  Search logic with vector ports for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// Bit order, first d_cosim node first:
//   pins  CLK RESET_N PD BYPASS WAIT3 WAIT2 WAIT1 WAIT0 CMP
//   state CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 READY
module fsm_cosim (
  input  logic [8:0] pins,
  output logic [6:0] state
);

  aurvex_logic logic_top (
    .CLK     (pins[8]),
    .RESET_N (pins[7]),
    .PD      (pins[6]),
    .BYPASS  (pins[5]),
    .WAIT    (pins[4:1]),
    .CMP     (pins[0]),
    .CODE    (state[6:1]),
    .READY   (state[0])
  );

endmodule
