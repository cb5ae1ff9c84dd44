// Self-checking testbench of jordac_logic against a reference model.
`timescale 1ns / 1ps
module logic_tb;

  `include "jordac_order.svh"

  // CLOCKS
  // Edges of each 1 us cycle, from ph1 rising. The gaps sit at the two ends of their 2 ns to 10 ns range.
  localparam real PERIOD   = 1000.0;
  localparam real START    = 100.0;  // first ph1 rising
  localparam real PH1_FALL = 498.0;
  localparam real PH2_RISE = 500.0;
  localparam real PH2_FALL = 990.0;
  localparam real CODE_SET = 250.0;  // after ph2 rising
  localparam real SETTLE   = 0.001;  // 1 ps, past the delta cycles of an edge

  localparam int MAX_CYCLES    = 12000;
  localparam int RANDOM_CODES  = 3000;
  localparam int REPORTED      = 10;
  localparam int SEED          = 7919;

  // Phases of a cycle
  localparam int PH1_HIGH      = 0;
  localparam int GAP_AFTER_PH1 = 1;
  localparam int PH2_HIGH      = 2;
  localparam int GAP_AFTER_PH2 = 3;

  // Sequencer state when reset is asserted
  localparam int COUNTING      = 0;  // rsta high after a release
  localparam int PARK_ONLY     = 1;  // rsta low, park high
  localparam int RUNNING       = 2;

  logic        ph1 = 1'b0;
  logic        ph2 = 1'b0;
  logic        rst_n;
  logic [9:0]  code = '0;
  logic [30:0] th;
  logic [4:0]  lb;
  logic        park;
  logic        rsta;

  int     failures = 0;
  int     cycles = 0;
  integer seed = SEED;

  jordac_logic dut (.*);

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORTED) $display("%0.3f ns: %s", $realtime, message);
  endtask

  // ORDER
  int rank [31];  // step at which each slot turns on

  function automatic int order_slot(input int step);
    return THERMO_ORDER[5*step +: 5];
  endfunction

  // A slot that no step names keeps rank 31 and never turns on in the model.
  task automatic check_order();
    if ($bits(THERMO_ORDER) != 155) fail($sformatf("order: %0d bits", $bits(THERMO_ORDER)));
    foreach (rank[slot]) rank[slot] = 31;
    for (int step = 0; step < 31; step++) begin
      int slot = order_slot(step);
      if (slot > 30)            fail($sformatf("order: step %0d names slot %0d", step, slot));
      else if (rank[slot] < 31) fail($sformatf("order: slot %0d at steps %0d and %0d", slot, rank[slot], step));
      else                      rank[slot] = step;
    end
  endtask

  function automatic logic [30:0] thermometer(input int count);
    for (int slot = 0; slot < 31; slot++) thermometer[slot] = count > rank[slot];
  endfunction

  // REFERENCE MODEL
  logic [9:0]  held_code = '0;
  logic [30:0] expect_th = '0;
  logic [4:0]  expect_lb = '0;
  logic        expect_park = 1'b1;
  logic        expect_rsta = 1'b1;
  int          expect_count = 0;
  real         release_time = 0.0;

  // Coverage
  int last_rise = GAP_AFTER_PH2;
  int release_phase = 0;
  int asserted_in [4];
  int released_in [4];
  int completed_after [4];
  int asserted_when [3];
  bit code_seen [1024];
  bit step_up [31];
  bit step_down [31];

  function automatic int phase_now();
    if (ph1) return PH1_HIGH;
    if (ph2) return PH2_HIGH;
    return last_rise == PH1_HIGH ? GAP_AFTER_PH1 : GAP_AFTER_PH2;
  endfunction

  always @(posedge ph1) last_rise = PH1_HIGH;
  always @(posedge ph2) last_rise = PH2_HIGH;

  always @(negedge rst_n) begin
    if ($realtime > 0) begin
      asserted_in[phase_now()]++;
      if (expect_rsta)      asserted_when[COUNTING]++;
      else if (expect_park) asserted_when[PARK_ONLY]++;
      else                  asserted_when[RUNNING]++;
    end
    held_code    = '0;
    expect_th    = '0;
    expect_lb    = '0;
    expect_count = 0;
    expect_park  = 1'b1;
    expect_rsta  = 1'b1;
  end

  always @(posedge rst_n) begin
    release_time  = $realtime;
    release_phase = phase_now();
    released_in[release_phase]++;
  end

  // rsta falls on the first ph1 edge at least three periods after release, park on the next ph2 edge.
  always @(posedge ph1)
    if (rst_n === 1'b1) begin
      held_code = code;
      if (expect_rsta && $realtime - release_time >= 3.0 * PERIOD) expect_rsta = 1'b0;
    end

  always @(posedge ph2)
    if (rst_n === 1'b1) begin
      expect_count = held_code[9:5];
      expect_th    = thermometer(expect_count);
      expect_lb    = held_code[4:0];
      code_seen[held_code] = 1'b1;
      if (!expect_rsta && expect_park) begin
        expect_park = 1'b0;
        completed_after[release_phase]++;
      end
    end

  // CHECKS
  logic [30:0] previous_th = '0;
  int          previous_count = 0;

  task automatic check_outputs(input string where);
    int lit = 0;
    if (th !== expect_th)     fail($sformatf("%s: th %b, expected %b", where, th, expect_th));
    if (lb !== expect_lb)     fail($sformatf("%s: lb %b, expected %b", where, lb, expect_lb));
    if (park !== expect_park) fail($sformatf("%s: park %b, expected %b", where, park, expect_park));
    if (rsta !== expect_rsta) fail($sformatf("%s: rsta %b, expected %b", where, rsta, expect_rsta));
    for (int slot = 0; slot < 31; slot++) lit += th[slot] === 1'b1;
    if (lit != expect_count) fail($sformatf("%s: %0d slots on at count %0d", where, lit, expect_count));
  endtask

  // A step of one count must switch exactly the slot that the order names for it.
  task automatic check_step();
    logic [30:0] rising;
    logic [30:0] falling;
    rising  = th & ~previous_th;
    falling = previous_th & ~th;
    if (expect_count == previous_count + 1) begin
      step_up[previous_count] = 1'b1;
      if (rising !== 31'd1 << order_slot(previous_count) || falling !== '0)
        fail($sformatf("step up from %0d: on %b, off %b", previous_count, rising, falling));
    end else if (expect_count == previous_count - 1) begin
      step_down[expect_count] = 1'b1;
      if (falling !== 31'd1 << order_slot(expect_count) || rising !== '0)
        fail($sformatf("step down from %0d: on %b, off %b", previous_count, rising, falling));
    end else if (expect_count > previous_count && falling !== '0) begin
      fail($sformatf("jump up from %0d to %0d turns slots off: %b", previous_count, expect_count, falling));
    end else if (expect_count < previous_count && rising !== '0) begin
      fail($sformatf("jump down from %0d to %0d turns slots on: %b", previous_count, expect_count, rising));
    end
    previous_th    = th;
    previous_count = expect_count;
  endtask

  always @(rst_n) #(SETTLE) check_outputs("reset input");

  // Every move of park and rsta must be one that the model makes at the same time.
  always @(park or rsta) #(SETTLE)
    if (park !== expect_park || rsta !== expect_rsta)
      fail($sformatf("park %b rsta %b moved, expected %b %b", park, rsta, expect_park, expect_rsta));

  // CLOCK GENERATOR
  initial begin
    #(START - 1.0);
    forever begin
      check_outputs("before ph1");
      check_step();
      #1.0 ph1 = 1'b1;
      #(PH1_FALL - 1.0) ph1 = 1'b0;
      #(PH2_RISE - PH1_FALL - 1.0) check_outputs("before ph2");
      #1.0 ph2 = 1'b1;
      #(PH2_FALL - PH2_RISE) ph2 = 1'b0;
      #(PERIOD - PH2_FALL - 1.0);
      cycles++;
      if (cycles > MAX_CYCLES) $fatal(1, "no end after %0d cycles", MAX_CYCLES);
    end
  end

  // STIMULUS
  task automatic next_code(input logic [9:0] value);
    @(posedge ph2);
    #(CODE_SET) code = value;
  endtask

  // Random codes arrive in every phase, so the output register must take the held code, not the input.
  task automatic random_code();
    wait_phase($unsigned($random(seed)) % 4);
    code = 10'($random(seed));
  endtask

  task automatic wait_phase(input int phase);
    case (phase)
      PH1_HIGH:      begin @(posedge ph1); #200.0; end
      GAP_AFTER_PH1: begin @(negedge ph1); #0.5;   end
      PH2_HIGH:      begin @(posedge ph2); #120.0; end
      GAP_AFTER_PH2: begin @(negedge ph2); #4.0;   end
    endcase
  endtask

  task automatic reset_pulse(input int assert_phase, input int span, input int release_phase);
    wait_phase(assert_phase);
    rst_n = 1'b0;
    repeat (span) @(posedge ph1);
    wait_phase(release_phase);
    rst_n = 1'b1;
  endtask

  bit resets_done = 1'b0;

  initial begin
    // Driven low at t = 0 by a nonblocking assignment, so every register sees the falling edge. A
    // declaration initializer makes no event and leaves th and lb unknown until a clock edge.
    rst_n <= 1'b0;
    check_order();

    // RESET AT START
    repeat (2) @(posedge ph1);
    wait_phase(PH2_HIGH);
    rst_n = 1'b1;

    // EVERY CODE UP AND DOWN
    for (int value = 0; value < 1024; value++) next_code(value);
    for (int value = 1023; value >= 0; value--) next_code(value);

    // EVERY COUNT TO EVERY COUNT
    for (int from = 0; from < 32; from++)
      for (int to = 0; to < 32; to++) begin
        next_code({from[4:0], 5'($random(seed))});
        next_code({to[4:0], 5'($random(seed))});
      end

    // RANDOM CODES
    repeat (RANDOM_CODES) random_code();

    // RESET IN EACH PHASE
    // The second group asserts reset again 0 to 5 cycles into a release sequence that starts in
    // the gap before a ph1 edge, so it lands during the count, between rsta and park, and after.
    fork
      begin
        for (int assert_phase = 0; assert_phase < 4; assert_phase++)
          for (int release_phase = 0; release_phase < 4; release_phase++)
            for (int span = 0; span < 4; span++) begin
              reset_pulse(assert_phase, span, release_phase);
              repeat (6) @(posedge ph1);
            end
        for (int delay = 0; delay < 6; delay++)
          for (int assert_phase = 0; assert_phase < 4; assert_phase++) begin
            reset_pulse(PH2_HIGH, 1, GAP_AFTER_PH2);
            repeat (delay) @(posedge ph1);
            reset_pulse(assert_phase, 1, (assert_phase + delay) % 4);
            repeat (6) @(posedge ph1);
          end
        resets_done = 1'b1;
      end
      while (!resets_done) random_code();
    join
    repeat (2) next_code(10'($random(seed)));
    @(posedge ph1);

    // COVERAGE
    foreach (code_seen[value])
      if (!code_seen[value]) fail($sformatf("coverage: code %0d never reached the outputs", value));
    for (int count = 0; count < 31; count++) begin
      if (!step_up[count])   fail($sformatf("coverage: no step from count %0d up", count));
      if (!step_down[count]) fail($sformatf("coverage: no step from count %0d down", count + 1));
    end
    for (int phase = 0; phase < 4; phase++) begin
      if (asserted_in[phase] == 0)     fail($sformatf("coverage: no reset asserted in phase %0d", phase));
      if (released_in[phase] == 0)     fail($sformatf("coverage: no reset released in phase %0d", phase));
      if (completed_after[phase] == 0) fail($sformatf("coverage: no whole release from phase %0d", phase));
    end
    foreach (asserted_when[state])
      if (asserted_when[state] == 0) fail($sformatf("coverage: no reset asserted in sequencer state %0d", state));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
