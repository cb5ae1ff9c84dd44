// Code ramp, coherent sine and multi-tone records of the real-number JORDAC model.
`timescale 1ns / 1ps
module model_tb;

  // CLOCKS
  // Non-overlapping PH1 and PH2 as the clock generator makes them, 5 ns gaps.
  localparam real PERIOD_NS = 1000.0;
  localparam real GAP_NS    = 5.0;
  localparam real HOLD_NS   = 998.0;             // output read 2 ns before the next PH2 edge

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

  // RECORD
  // The code taken on PH1 reaches the array on the next PH2 edge and is read just before the one after.
  // Each code travels with a flag, so the record holds exactly the codes that were played.
  int         record_file = 0;
  int         record_index;
  logic       code_valid = 1'b0;
  logic       captured_valid = 1'b0;
  logic       held_valid = 1'b0;
  logic [9:0] captured;
  logic [9:0] held;

  always @(posedge ph1) begin
    captured = code;
    captured_valid = code_valid;
  end

  always @(posedge ph2) begin
    held = captured;
    held_valid = captured_valid;
    if (held_valid) begin
      #(HOLD_NS);
      $fdisplay(record_file, "%0d %0d %.9e", record_index, held, dut.level_now());
      record_index++;
    end
  end

  // STIMULUS
  // Codes change in the middle of PH2, half a period ahead of the PH1 edge that takes them.
  task automatic play(string path, int samples, int cycles);
    real phase;
    record_file = $fopen(path, "w");
    if (record_file == 0) $fatal(1, "can't write %s", path);
    record_index = 0;
    for (int sample = 0; sample < samples; sample++) begin
      @(posedge ph2);
      #(PERIOD_NS / 4);
      if (cycles == 0) code = sample[9:0];
      else begin
        phase = 2.0 * 3.141592653589793 * cycles * sample / samples;
        code = 10'(int'($floor(511.5 + 0.9 * 511.5 * $sin(phase) + 0.5)));
      end
      code_valid = 1'b1;
    end
    @(posedge ph2);
    #(PERIOD_NS / 4);
    code_valid = 1'b0;
    wait (record_index == samples);
    $fclose(record_file);
  endtask

  // MULTI-TONE
  // The record is periodic, so its last codes are played unrecorded first and every recorded sample
  // follows the code that precedes it in the period.
  localparam int LEAD = 4;

  int tone_codes [$];

  task automatic play_file(string codes_path, string path);
    int    file;
    int    index;
    int    value;
    int    count;
    string line;
    tone_codes.delete();
    file = $fopen(codes_path, "r");
    if (file == 0) $fatal(1, "can't open %s", codes_path);
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%d %d", index, value) != 2 || index != tone_codes.size() || value < 0 || value > 1023)
        $fatal(1, "%s: garbled line %s", codes_path, line);
      tone_codes.push_back(value);
    end
    $fclose(file);
    count = tone_codes.size();
    if (count < LEAD) $fatal(1, "%s holds %0d codes", codes_path, count);

    record_file = $fopen(path, "w");
    if (record_file == 0) $fatal(1, "can't write %s", path);
    record_index = 0;
    for (int sample = -LEAD; sample < count; sample++) begin
      @(posedge ph2);
      #(PERIOD_NS / 4);
      code = 10'(sample < 0 ? tone_codes[count + sample] : tone_codes[sample]);
      code_valid = sample >= 0;
    end
    @(posedge ph2);
    #(PERIOD_NS / 4);
    code_valid = 1'b0;
    wait (record_index == count);
    $fclose(record_file);
  endtask

  int    samples;
  int    cycles;
  string multitone;

  initial begin
    if (!$value$plusargs("samples=%d", samples)) samples = 8192;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 409;

    repeat (6) @(posedge ph2);
    rst_n = 1'b1;
    wait (!dut.park);

    play("model_ramp.rec", 1024, 0);
    play("model_sine.rec", samples, cycles);
    if ($value$plusargs("multitone=%s", multitone)) play_file(multitone, "model_multitone.rec");
    $finish;
  end

endmodule
