// Full-scale steps of the real-number JORDAC model, read while they settle.
`timescale 1ns / 1ps
module model_settle_tb;

  // CLOCKS
  localparam real PERIOD_NS = 1000.0;
  localparam real GAP_NS    = 5.0;

  logic       ph1 = 1'b0;
  logic       ph2 = 1'b0;
  logic       rst_n = 1'b0;
  logic [9:0] code = '0;
  real        vod;

  always begin
    #(GAP_NS) ph1 = 1'b1;
    #(PERIOD_NS / 2 - 2 * GAP_NS) ph1 = 1'b0;
    #(2 * GAP_NS) ph2 = 1'b1;
    #(PERIOD_NS / 2 - 2 * GAP_NS) ph2 = 1'b0;
    #(GAP_NS);
  end

  jordac_model #(.PARAMETERS("jordac_model.par")) dut (
    .ph1   (ph1),
    .ph2   (ph2),
    .rst_n (rst_n),
    .code  (code),
    .vod   (vod)
  );

  // STEPS
  // The step starts when the output register moves the thermometer bits, and each line gives the time
  // since then in ns and the model's level at that instant. No reading falls on the edge itself,
  // where the model may not yet have taken the new code.
  real readings_ns [10] = '{5.0, 25.0, 50.0, 100.0, 130.0, 150.0, 170.0, 200.0, 250.0, 400.0};

  task automatic step_to(logic [9:0] target, string name);
    real start;
    @(posedge ph2);
    #(PERIOD_NS / 4) code = target;
    @(dut.th);
    start = $realtime;
    foreach (readings_ns[index]) begin
      #(start + readings_ns[index] - $realtime);
      $display("%s %.3f %.9e", name, $realtime - start, dut.level_now());
    end
  endtask

  initial begin
    repeat (6) @(posedge ph2);
    rst_n = 1'b1;
    wait (!dut.park);
    repeat (4) @(posedge ph2);

    step_to(10'd1023, "rise");
    repeat (2) @(posedge ph2);
    step_to(10'd0, "fall");
    $finish;
  end

endmodule
