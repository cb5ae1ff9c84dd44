// Code register, segmented thermometer decoder and reset sequencer of the JORDAC array.
module jordac_logic (
  input  logic        ph1,
  input  logic        ph2,
  input  logic        rst_n,
  input  logic [9:0]  code,
  output logic [30:0] th,    // bit k drives thermometer slot k of the array
  output logic [4:0]  lb,
  output logic        park,
  output logic        rsta
);

  `include "jordac_order.svh"

  // INPUT REGISTER
  logic [9:0] code_q;

  always_ff @(posedge ph1 or negedge rst_n)
    if (!rst_n) code_q <= '0;
    else        code_q <= code;

  // THERMOMETER DECODER
  // Slot THERMO_ORDER field step turns on at thermometer count step + 1. The order is applied here
  // only; the array and the layout take slot k as drawn.
  logic [4:0]  count_msb;
  logic [30:0] th_next;

  assign count_msb = code_q[9:5];

  always_comb begin
    th_next = '0;
    for (int step = 0; step < 31; step++)
      if (int'(count_msb) > step) th_next[THERMO_ORDER[5*step +: 5]] = 1'b1;
  end

  // OUTPUT REGISTER
  always_ff @(posedge ph2 or negedge rst_n)
    if (!rst_n) begin
      th <= '0;
      lb <= '0;
    end else begin
      th <= th_next;
      lb <= code_q[4:0];
    end

  // RESET SEQUENCER
  // rst_n is also sampled on each edge so that the state is known even when rst_n starts low with no edge.
  logic [1:0] count;
  logic       rsta_q;
  logic       park_q;

  always_ff @(posedge ph1 or negedge rst_n)
    if (!rst_n) begin
      count  <= '0;
      rsta_q <= 1'b1;
    end else if (rsta_q) begin
      if (count == 2'd3) rsta_q <= 1'b0;
      count <= count + 2'd1;
    end

  always_ff @(posedge ph2 or negedge rst_n)
    if (!rst_n) park_q <= 1'b1;
    else        park_q <= rsta_q;

  // Combinational in rst_n, so the operating point at t = 0 is already the reset state.
  assign rsta = !rst_n || rsta_q;
  assign park = !rst_n || park_q;

endmodule
