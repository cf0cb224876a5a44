// ---------------------------------------------------------------------------
// aurvex_aon.sv  Always-on release and output isolation
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module aurvex_aon (
  input  logic       CLK,
  input  logic       RESET_N,
  input  logic       PD,
  input  logic       BYPASS,
  input  logic       ALIVE,
  input  logic [5:0] SEARCH_CODE,
  input  logic       FROZEN,
  output logic       ENABLE,
  output logic [5:0] CODE,
  output logic       READY
);

  logic       awake;
  logic       clear_n;
  logic       release_clk;
  logic [1:0] release_sync;
  logic       frozen_held;
  logic       running;

  assign awake = ~PD;

  // Asynchronous reset
  // BYPASS is part of the reset, so leaving bypass restarts the search from
  // full code instead of keeping a code found while the analog part was off.
  assign clear_n = RESET_N & awake & ~BYPASS;

  // Release clock, held high in power-down
  // An OR keeps the flip-flops' own clock inverters still while PD is high.
  // PD rising makes a rising edge only while the reset is already asserted,
  // and PD falling makes none.
  sg13g2_or2_1 release_gate (
    .X (release_clk),
    .A (PD),
    .B (CLK)
  );

  // Release synchroniser
  // ALIVE comes from a tie cell on the switched supply, so the search leaves
  // reset only after that supply is up and two CLK edges have passed. While
  // PD is high the flip-flop's reset cuts its D input stack, so a floating
  // ALIVE draws no current.
  always_ff @(posedge release_clk or negedge clear_n)
    if (!clear_n) release_sync <= 2'b00;
    else          release_sync <= {release_sync[0], ALIVE};

  assign ENABLE = release_sync[1];

  // Output isolation
  // Kit AND cells with the enable on the lower NMOS, so that an input from
  // the unpowered search logic can not draw crossbar current.
  sg13g2_and2_1 code_msb_gate (
    .X (CODE[5]),
    .A (SEARCH_CODE[5]),
    .B (awake)
  );

  // Code 32 while RESET_N is low
  // The search sits at full code in reset, and a core left running there
  // drives the crystal past its rating. The lower bits follow the pin
  // itself, so full code returns the moment RESET_N rises.
  sg13g2_and2_1 running_gate (
    .X (running),
    .A (RESET_N),
    .B (awake)
  );

  for (genvar bit_index = 0; bit_index < 5; bit_index++) begin : code_hold
    sg13g2_and2_1 gate (
      .X (CODE[bit_index]),
      .A (SEARCH_CODE[bit_index]),
      .B (running)
    );
  end

  sg13g2_and2_1 frozen_gate (
    .X (frozen_held),
    .A (FROZEN),
    .B (awake)
  );

  assign READY = frozen_held | (awake & BYPASS);

endmodule
