// Real-number model of the JORDAC core around the chip's own logic.
`timescale 1ns / 1ps
module jordac_model #(
  parameter string PARAMETERS = "jordac_model.par",
  parameter real   STEP_NS    = 10.0             // update interval of vod; level_now() is exact
) (
  input  logic       ph1,
  input  logic       ph2,
  input  logic       rst_n,
  input  logic [9:0] code,
  output real        vod                         // OUTP - OUTN, V
);

  localparam int ELEMENTS = 36;                  // 31 thermometer slots, then LSB bits 0 to 4
  localparam int TRANSFER_POINTS = 401;

  // THE CHIP'S LOGIC
  logic [30:0] th;
  logic [4:0]  lb;
  logic        park;
  logic        rsta;

  jordac_logic logic_core (
    .ph1   (ph1),
    .ph2   (ph2),
    .rst_n (rst_n),
    .code  (code),
    .th    (th),
    .lb    (lb),
    .park  (park),
    .rsta  (rsta)
  );

  // PARAMETERS OF THIS CORNER
  real weight_p [ELEMENTS];                      // charge into VGP as the element goes 0 to 1, pC
  real weight_n [ELEMENTS];                      // charge into VGN, pC (negative)
  real cf_p;                                     // CF on VGP, pF
  real cf_n;
  real c_vg;                                     // everything on one VG: CF, the array, wiring and the OTA's input, pF
  real vid_of_vod [TRANSFER_POINTS];             // OTA input needed for each output, V
  real vod_first;                                // output of the first transfer point, V
  real vod_step;
  real ugf_hz;                                   // OTA unity-gain frequency with its load
  real slew;                                     // differential slew rate, V/s
  real tau;                                      // closed-loop time constant, s

  // Every line is `name index value`, scalars at index 0; lines from # on are comments.
  initial begin
    int    file;
    int    count;
    int    index;
    string name;
    string comment;
    real   value;

    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "can't open %s", PARAMETERS);
    count = 0;
    while ($fscanf(file, "%s", name) == 1) begin
      if (name.substr(0, 0) == "#") begin
        void'($fgets(comment, file));
        continue;
      end
      if ($fscanf(file, "%d %f", index, value) != 2) $fatal(1, "%s: garbled line for %s", PARAMETERS, name);
      if      (name == "weight_p")  weight_p[index] = value;
      else if (name == "weight_n")  weight_n[index] = value;
      else if (name == "transfer")  vid_of_vod[index] = value;
      else if (name == "cf_p")      cf_p = value;
      else if (name == "cf_n")      cf_n = value;
      else if (name == "c_vg")      c_vg = value;
      else if (name == "vod_first") vod_first = value;
      else if (name == "vod_step")  vod_step = value;
      else if (name == "ugf_hz")    ugf_hz = value;
      else if (name == "slew")      slew = value;
      else $fatal(1, "%s: unknown parameter %s", PARAMETERS, name);
      count++;
    end
    $fclose(file);
    if (count != 2 * ELEMENTS + TRANSFER_POINTS + 7)
      $fatal(1, "%s holds %0d values, expected %0d", PARAMETERS, count, 2 * ELEMENTS + TRANSFER_POINTS + 7);

    // One pole in the loop with feedback factor CF / C_VG.
    tau = c_vg / (0.5 * (cf_p + cf_n)) / (2.0 * 3.141592653589793 * ugf_hz);
  end

  // CHARGE BALANCE
  // Every plate sits on VCM while PARK is high, so an element's charge is half its weight either way.
  function automatic real ideal_output();
    real total;
    total = 0.0;
    for (int element = 0; element < ELEMENTS; element++) begin
      logic bit_on;
      bit_on = element < 31 ? th[element] : lb[element - 31];
      total += (bit_on ? 0.5 : -0.5) * (weight_p[element] / cf_p - weight_n[element] / cf_n);
    end
    return total;
  endfunction

  // OTA STATIC TRANSFER
  // The input that holds a given output, interpolated in the block sweep and held at its ends.
  function automatic real input_needed(real output_level);
    real position;
    int  below;
    position = (output_level - vod_first) / vod_step;
    if (position <= 0.0) return vid_of_vod[0];
    if (position >= TRANSFER_POINTS - 1) return vid_of_vod[TRANSFER_POINTS - 1];
    below = int'($floor(position));
    return vid_of_vod[below] + (position - below) * (vid_of_vod[below + 1] - vid_of_vod[below]);
  endfunction

  // The OTA input stands on VG, so vod + (C_VG / CF) vid(vod) equals the charge over CF.
  function automatic real held_output(real ideal);
    real level;
    real gain_ratio;
    gain_ratio = c_vg / (0.5 * (cf_p + cf_n));
    level = ideal;
    repeat (6) level = ideal - gain_ratio * input_needed(level);
    return level;
  endfunction

  // SETTLING
  // Slew at the limit until the remaining step is slew * tau, then settle with one time constant.
  real start_level;
  real target_level;
  real start_time;

  function automatic real settled_at(real elapsed);
    real step;
    real size;
    real linear_part;
    real slew_time;
    step = target_level - start_level;
    size = step < 0.0 ? -step : step;
    linear_part = slew * tau;
    if (size <= linear_part) return target_level - step * $exp(-elapsed / tau);
    slew_time = (size - linear_part) / slew;
    if (elapsed < slew_time) return start_level + step / size * slew * elapsed;
    return target_level - step / size * linear_part * $exp(-(elapsed - slew_time) / tau);
  endfunction

  // OUTPUT
  // RSTA empties CF and PARK holds the plates on VCM, so the reset output is the OTA offset alone.
  initial begin
    start_level = 0.0;
    target_level = 0.0;
    start_time = 0.0;
    vod = 0.0;
  end

  always @(th, lb, park, rsta) begin
    start_level = level_now();
    start_time = $realtime * 1e-9;
    target_level = (park || rsta) ? held_output(0.0) : held_output(ideal_output());
  end

  function automatic real level_now();
    return settled_at($realtime * 1e-9 - start_time);
  endfunction

  always #(STEP_NS) vod = level_now();

endmodule
