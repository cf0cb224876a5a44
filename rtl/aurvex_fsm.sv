// ---------------------------------------------------------------------------
// aurvex_fsm.sv  Drive-code search state machine, switched supply
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module aurvex_fsm (
  input  logic       CLK,
  input  logic       ENABLE,
  input  logic [3:0] WAIT,
  input  logic       CMP,
  output logic [5:0] CODE,
  output logic       FROZEN,
  output logic       ALIVE
);

  // Phase p from 1 to 6 tries bit 6 - p
  localparam logic [2:0] FULL = 3'd0;
  localparam logic [2:0] BIT0 = 3'd6;

  logic        search_clk;
  logic [2:0]  cmp_sync;
  logic        above;
  logic        tripped;
  logic [15:0] count;
  logic [15:0] half_count;
  logic        tick;
  logic [2:0]  phase;
  logic [2:0]  halves;
  logic [2:0]  length;
  logic        waited;
  logic        advance;
  logic [5:0]  trial;
  logic [5:0]  code;
  logic        frozen;

  // Supply sense
  // A tie-high cell on this supply, read by the always-on release.
  assign ALIVE = 1'b1;

  // Search clock
  // The gate also closes once the code is frozen, so the counter makes no
  // switching noise beside the running oscillator.
  sg13g2_lgcp_1 clock_gate (
    .GCLK (search_clk),
    .CLK  (CLK),
    .GATE (ENABLE & ~frozen)
  );

  // Comparator synchroniser
  always_ff @(posedge search_clk or negedge ENABLE)
    if (!ENABLE) cmp_sync <= 3'b000;
    else          cmp_sync <= {cmp_sync[1:0], CMP};

  assign above = cmp_sync[1];

  // First trip, two samples in a row
  // The comparator reads high for up to a microsecond after the enable edge
  // while the detector settles, and one sample falls inside that window.
  assign tripped = cmp_sync[1] & cmp_sync[2];

  // Half-unit tick, N / 2 = 2^(WAIT + 1) cycles
  assign half_count = 16'((32'd2 << WAIT) - 32'd1);
  assign tick       = count == half_count;

  // Tapered waits in half units of N
  // The bit-4 trial waits longest because it follows the largest amplitude
  // step, and the envelope can not fall faster than the crystal decays.
  always_comb
    case (phase)
      3'd1:    length = 3'd1;
      3'd2:    length = 3'd4;
      3'd3:    length = 3'd3;
      3'd4:    length = 3'd2;
      3'd5:    length = 3'd2;
      default: length = 3'd1;
    endcase

  // Full code ends at the first trip, however long the crystal takes, and
  // each trial ends after its tapered wait.
  assign waited  = halves == length || (tick && halves == length - 3'd1);
  assign advance = !frozen && (phase == FULL ? tripped : waited);
  assign trial   = 6'b100000 >> (phase - 3'd1);

  // Search and freeze
  always_ff @(posedge search_clk or negedge ENABLE)
    if (!ENABLE) begin
      count  <= '0;
      halves <= '0;
      phase  <= FULL;
      code   <= 6'b111111;
      frozen <= 1'b0;
    end else if (advance) begin
      count  <= '0;
      halves <= '0;
      phase  <= phase + 3'd1;
      if (phase == FULL) code <= 6'b100000;
      else               code <= (above ? code & ~trial : code) | (trial >> 1);
      frozen <= phase == BIT0;
    end else begin
      count <= tick ? '0 : count + 16'd1;
      if (tick && halves != length) halves <= halves + 3'd1;
    end

  // Outputs
  assign CODE   = code;
  assign FROZEN = frozen;

endmodule
