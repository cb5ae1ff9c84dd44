// Reset test of jordac_logic that counts unknown outputs in and after reset.
`timescale 1ns / 1ps
module logic_reset;

  // CLOCKS
  localparam real PERIOD   = 1000.0;
  localparam real STOPPED  = 2000.0;  // reset with the clocks stopped
  localparam real PH1_FALL = 498.0;
  localparam real PH2_RISE = 500.0;
  localparam real PH2_FALL = 990.0;
  localparam real CODE_SET = 250.0;   // after ph2 rising

  localparam int RESET_CYCLES   = 4;
  localparam int RUNNING_CYCLES = 8;
  localparam int CHECKS         = 2 + 4 * (RESET_CYCLES + RUNNING_CYCLES + 1);
  localparam int SEED           = 7919;

  logic        ph1 = 1'b0;
  logic        ph2 = 1'b0;
  logic        rst_n;
  logic [9:0]  code = 'x;  // unknown until just after release
  logic [30:0] th;
  logic [4:0]  lb;
  logic        park;
  logic        rsta;

  int     unknown_outputs = 0;
  int     checks = 0;
  integer seed = SEED;

  jordac_logic dut (.*);

  // CHECK
  task automatic check();
    logic [37:0] outputs;
    outputs = {th, lb, park, rsta};
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
    checks++;
  endtask

  // One cycle from 1 ns before ph1 rising, checked before and after each rising edge
  task automatic clock_cycle();
    check();
    #1.0 ph1 = 1'b1;
    #1.0 check();
    #(PH1_FALL - 1.0) ph1 = 1'b0;
    #(PH2_RISE - PH1_FALL - 1.0) check();
    #1.0 ph2 = 1'b1;
    #1.0 check();
    #(PH2_FALL - PH2_RISE - 1.0) ph2 = 1'b0;
    #(PERIOD - PH2_FALL - 1.0);
  endtask

  initial begin
    // Driven low at t = 0 by a nonblocking assignment, so every register sees the falling edge. A
    // declaration initializer makes no event and leaves th and lb unknown until a clock edge.
    rst_n <= 1'b0;

    // CLOCKS STOPPED
    #1.0 check();
    #(STOPPED / 2.0) check();
    #(STOPPED / 2.0 - 2.0);

    // CLOCKS RUNNING IN RESET
    repeat (RESET_CYCLES) clock_cycle();

    // RELEASE
    // Released during ph1, so the next ph2 edge takes whatever the input register held in reset.
    fork
      begin
        @(posedge ph1);
        #100.0 rst_n = 1'b1;
        #100.0 code = 10'd613;
        forever begin
          @(posedge ph2);
          #(CODE_SET) code = 10'($random(seed));
        end
      end
    join_none
    repeat (RUNNING_CYCLES + 1) clock_cycle();
    #1.0;

    if (checks != CHECKS) $fatal(1, "%0d checks ran, not %0d", checks, CHECKS);
    if (park !== 1'b0 || rsta !== 1'b0) $fatal(1, "the release sequence did not end");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
