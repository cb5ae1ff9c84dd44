// Code sequence of the tran testbench around the logic, as one Icarus model for d_cosim.
`timescale 1ns / 1ps
module tran_codes (
  input  wire [2:0]  din,    // {rst_n, ph2, ph1}
  output wire [30:0] th,
  output wire [6:0]  ctl     // {rsta_n, park_n, lb[4:0]}
);

  reg     [9:0] code;
  integer       period;

  initial code = 10'd0;

  // Full-scale step up and down, each held two periods, then codes 508 to 515. PH2 rises just
  // after each whole microsecond; the period is taken from the time so that an edge at t = 0
  // can't shift the sequence. A code set at the PH2 edge of 3 + p us reaches the array at 4 + p us.
  always @(posedge din[1]) begin
    period = ($time + 500) / 1000 - 3;
    if (period == 1 || period == 2) code <= #5 10'd1023;
    else if (period >= 5)           code <= #5 10'd508 + period[9:0] - 10'd5;
    else                            code <= #5 10'd0;
  end

  jordac_cosim dut (
    .din ({code, din}),
    .th  (th),
    .ctl (ctl)
  );

endmodule
