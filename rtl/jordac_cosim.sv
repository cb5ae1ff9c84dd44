// Vector ports around jordac_logic for ngspice's d_cosim with Icarus.
`timescale 1ns / 1ps
module jordac_cosim (
  input  wire [12:0] din,    // {code[9:0], rst_n, ph2, ph1}
  output wire [30:0] th,
  output wire [6:0]  ctl     // {rsta_n, park_n, lb[4:0]}
);

  logic park;
  logic rsta;

  // The Icarus link of d_cosim loses output ports wider than 32 bits, so th and the rest are split.
  // park and rsta leave inverted: a bridge holds its outputs low until the first event, and the
  // analog side must read that as reset.
  assign ctl[6] = !rsta;
  assign ctl[5] = !park;

  jordac_logic logic_core (
    .ph1   (din[0]),
    .ph2   (din[1]),
    .rst_n (din[2]),
    .code  (din[12:3]),
    .th    (th),
    .lb    (ctl[4:0]),
    .park  (park),
    .rsta  (rsta)
  );

endmodule
