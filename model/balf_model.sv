// Real-number model of the BALF biquad with its two OTAs, trim DACs and comparators.
//
// Each integrator keeps the differential charge on its summing node. At the end of p1
// (falling clk) the sampling capacitors hold the input and the fed-back output, and in
// p2 their charge joins the summing node while the OTA output moves to the value that
// its static transfer curve and that charge allow. In calibration the summing nodes sit
// on vcmi and each OTA integrates its own residual offset onto its load until the
// comparator is strobed. Voltages are differential; capacitors are one side's.

`timescale 1ns / 1ps

module balf_model (
    input  logic       clk,
    input  logic       cal,
    input  logic       orst,
    input  logic       rng,
    input  logic [7:0] code1,
    input  logic [7:0] code2,
    input  logic       quarter1,
    input  logic       quarter2,
    input  logic       strobe1,
    input  logic       strobe2,
    input  real        vin,
    output logic       cmp1,
    output logic       cmp2,
    output real        v1,
    output real        vout
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real FS = 32768.0;
  localparam real HALF_PERIOD = 0.5 / FS;
  localparam int MAX_CURVE = 200;
  localparam int FLICKER_POLES = 10;
  localparam real FLICKER_LOW_HZ = 0.05;
  localparam real CMP_DECISION_NS = 15.0;
  localparam real ADC_LOAD_F = 2e-12;

  // Parameters from the block simulations
  real temp_c, vdd, unit_cap;
  localparam int CA = 0, CB = 1, C1 = 2, C4 = 3, C5 = 4, C6 = 5;
  real units[0:1][0:5];  // range (0 for 40 Hz, 1 for 150 Hz), capacitor
  real units_co;
  real ota_gain, ota_offset, lsb, full_scale, gm;
  real curve_in[MAX_CURVE], curve_out[MAX_CURVE];
  int  curve_points;
  real flicker_v2[1:2], sampled_v2[1:2], white_v2_hz[1:2];

  // Set by a bench: added offsets (a mismatch draw), comparator offsets, noise on or off
  real extra_offset[1:2];
  real cmp_offset[1:2];
  bit  noise_on;
  int  seed;

  // State
  real charge[1:2];     // differential charge on the summing node
  real sum_node[1:2];   // summing node voltage
  real out[1:2];        // OTA output
  real input_noise[1:2];
  real flicker[1:2][FLICKER_POLES];
  real sample_in, sample_c5, sample_c6;
  bit  calibrating, orst_held, p1_ran, range_150;
  logic [7:0] code_held[1:2];
  logic quarter_held[1:2];

  assign v1 = out[1];
  assign vout = out[2];

  // Parameter file

  task automatic fail_parameters(input string path, input string message);
    $display("balf_model: %s: %s", path, message);
    $fatal(1);
  endtask

  localparam int KEYS = 27;
  function automatic string key_name(input int key);
    case (key)
      0: return "temp_c";
      1: return "vdd";
      2: return "unit_cap_f";
      3: return "units_ca_150";
      4: return "units_cb_150";
      5: return "units_c1_150";
      6: return "units_c4_150";
      7: return "units_c5_150";
      8: return "units_c6_150";
      9: return "units_ca_40";
      10: return "units_cb_40";
      11: return "units_c1_40";
      12: return "units_c4_40";
      13: return "units_c5_40";
      14: return "units_c6_40";
      15: return "units_co";
      16: return "ota_gain";
      17: return "ota_offset_v";
      18: return "ota_lsb_v";
      19: return "ota_full_scale_v";
      20: return "ota_gm_s";
      21: return "ota1_flicker_v2";
      22: return "ota1_sampled_v2";
      23: return "ota2_flicker_v2";
      24: return "ota2_sampled_v2";
      25: return "ota1_white_v2_hz";
      26: return "ota2_white_v2_hz";
      default: return "";
    endcase
  endfunction

  task automatic store(input int key, input real value);
    case (key)
      0: temp_c = value;
      1: vdd = value;
      2: unit_cap = value;
      3, 4, 5, 6, 7, 8: units[1][key - 3] = value;
      9, 10, 11, 12, 13, 14: units[0][key - 9] = value;
      15: units_co = value;
      16: ota_gain = value;
      17: ota_offset = value;
      18: lsb = value;
      19: full_scale = value;
      20: gm = value;
      21: flicker_v2[1] = value;
      22: sampled_v2[1] = value;
      23: flicker_v2[2] = value;
      24: sampled_v2[2] = value;
      25: white_v2_hz[1] = value;
      26: white_v2_hz[2] = value;
    endcase
  endtask

  // A value must be a plain number: $sscanf's %f would take "4e-5x" as 4e-5
  function automatic bit numeric(input string word);
    int index;
    byte letter;
    if (word.len() == 0) return 0;
    for (index = 0; index < word.len(); index++) begin
      letter = word[index];
      if (!((letter >= "0" && letter <= "9") || letter == "." || letter == "-" || letter == "+"
            || letter == "e" || letter == "E")) return 0;
    end
    return 1;
  endfunction

  task automatic read_parameters();
    string path, line, name, first_word, second_word, extra;
    int fd, fields, key, index;
    int seen[0:KEYS - 1];
    real first, second;

    if (!$value$plusargs("parameters=%s", path)) begin
      $display("balf_model: no +parameters=FILE");
      $fatal(1);
    end
    fd = $fopen(path, "r");
    if (fd == 0) fail_parameters(path, "can't open the file");

    foreach (seen[key]) seen[key] = 0;
    curve_points = 0;
    while ($fgets(line, fd)) begin
      fields = $sscanf(line, "%s %s %s %s", name, first_word, second_word, extra);
      if (fields <= 0 || name[0] == "#") continue;
      if (fields < 2) fail_parameters(path, {"no value for ", name});
      if (!numeric(first_word) || (fields > 2 && !numeric(second_word)))
        fail_parameters(path, {"garbled value for ", name});
      first = first_word.atoreal();
      second = second_word.atoreal();
      if (name == "ota_curve") begin
        if (fields != 3) fail_parameters(path, "an ota_curve line needs two values");
        if (curve_points == MAX_CURVE) fail_parameters(path, "too many ota_curve lines");
        curve_in[curve_points] = first;
        curve_out[curve_points] = second;
        curve_points++;
        continue;
      end
      key = -1;
      for (index = 0; index < KEYS; index++)
        if (key_name(index) == name) key = index;
      if (key < 0) fail_parameters(path, {"unknown key ", name});
      if (fields != 2) fail_parameters(path, {"more than one value for ", name});
      if (seen[key] > 0) fail_parameters(path, {"repeated ", name});
      seen[key] = 1;
      store(key, first);
    end
    $fclose(fd);

    for (key = 0; key < KEYS; key++)
      if (seen[key] == 0) fail_parameters(path, {"no ", key_name(key)});
    if (curve_points < 10) fail_parameters(path, "fewer than 10 ota_curve lines");
    for (index = 1; index < curve_points; index++)
      if (curve_in[index] <= curve_in[index - 1] || curve_out[index] <= curve_out[index - 1])
        fail_parameters(path, "ota_curve does not rise in both columns");
    if (unit_cap <= 0.0 || gm <= 0.0 || lsb <= 0.0) fail_parameters(path, "a capacitance, gm or LSB is not positive");
    if ((input_for(0.0) + ota_offset) ** 2 > 50e-6 ** 2)
      fail_parameters(path, "ota_curve crosses zero away from -ota_offset_v");
    if ((2e-3 / (input_for(1e-3) - input_for(-1e-3)) / ota_gain - 1.0) ** 2 > 0.25 ** 2)
      fail_parameters(path, "ota_curve's slope at zero is not ota_gain");
  endtask

  // OTA: input needed for a given output, from the transfer curve
  //
  // The curve carries the DC gain as its slope at zero, the offset as its zero
  // crossing, and the output swing and compression at its ends. Between two points
  // it is a straight line, so a charge balance against it solves exactly.

  function automatic int segment(input real value);
    int index;
    for (index = 1; index < curve_points - 1; index++)
      if (value < curve_out[index]) return index - 1;
    return curve_points - 2;
  endfunction

  function automatic real input_for(input real value);
    int index;
    real slope;
    index = segment(value);
    slope = (curve_in[index + 1] - curve_in[index]) / (curve_out[index + 1] - curve_out[index]);
    return curve_in[index] + slope * (value - curve_out[index]);
  endfunction

  // Output v that meets weight * input_for(v) + load * v = target, within the swing.
  // The left side rises with v, so the root is unique. Outside the curve the output
  // stays at the end of its swing.
  function automatic real balance(input real weight, input real load, input real target);
    int index;
    real slope, offset, value;
    if (weight * curve_in[0] + load * curve_out[0] >= target) return curve_out[0];
    if (weight * curve_in[curve_points - 1] + load * curve_out[curve_points - 1] <= target)
      return curve_out[curve_points - 1];
    for (index = 0; index < curve_points - 1; index++) begin
      slope = (curve_in[index + 1] - curve_in[index]) / (curve_out[index + 1] - curve_out[index]);
      offset = curve_in[index] - slope * curve_out[index];
      value = (target - weight * offset) / (weight * slope + load);
      if (value <= curve_out[index + 1]) return value;
    end
    return curve_out[curve_points - 1];
  endfunction

  // Trim DAC, sign-magnitude, input-referred. Sign 0 raises the output. The magnitude
  // in LSBs is mag + half/2 + quarter/4. Above one LSB the correction follows a straight
  // line through the two measured points, code 1 and code 63, and goes on past 63 to the
  // 63.75 LSBs of every cell on.
  function automatic real trim(input logic [7:0] code, input logic quarter);
    real magnitude, correction;
    magnitude = $itor(code[6:1]) + (code[0] ? 0.5 : 0.0) + (quarter ? 0.25 : 0.0);
    if (magnitude <= 1.0) correction = magnitude * lsb;
    else correction = lsb + (magnitude - 1.0) * (full_scale - lsb) / 62.0;
    return code[7] ? -correction : correction;
  endfunction

  // Noise

  function automatic real gauss();
    return $itor($dist_normal(seed, 0, 1000000)) * 1e-6;
  endfunction

  // Sampled kT/C of one switched capacitor in a clock cycle: kT/C a side when p1
  // opens and again when p2 opens, so 4kT/C differential
  function automatic real ktc(input real capacitance);
    if (!noise_on) return 0.0;
    return $sqrt(4.0 * BOLTZMANN * (temp_c + 273.15) / capacitance) * gauss();
  endfunction

  // Flicker noise as a sum of first-order processes with corners a factor of four
  // apart from 0.05 Hz up, each of variance K ln 4, which together give K/f.
  // One new sample a clock phase.
  real decay[FLICKER_POLES], drive[1:2][FLICKER_POLES];

  task automatic set_flicker_poles();
    int ota, pole;
    real corner;
    for (pole = 0; pole < FLICKER_POLES; pole++) begin
      corner = FLICKER_LOW_HZ * (4.0 ** pole);
      decay[pole] = $exp(-2.0 * 3.141592653589793 * corner * HALF_PERIOD);
      for (ota = 1; ota <= 2; ota++)
        drive[ota][pole] = $sqrt(flicker_v2[ota] * $ln(4.0) * (1.0 - decay[pole] * decay[pole]));
    end
  endtask

  task automatic draw_input_noise();
    int ota, pole;
    real total;
    for (ota = 1; ota <= 2; ota++) begin
      total = 0.0;
      if (noise_on) begin
        for (pole = 0; pole < FLICKER_POLES; pole++) begin
          flicker[ota][pole] = decay[pole] * flicker[ota][pole] + drive[ota][pole] * gauss();
          total += flicker[ota][pole];
        end
        // A charge transfer samples the thermal noise through the closed loop's bandwidth;
        // open loop, the OTA averages it over the phase
        if (cal) total += $sqrt(white_v2_hz[ota] / (2.0 * HALF_PERIOD)) * gauss();
        else total += $sqrt(sampled_v2[ota]) * gauss();
      end
      input_noise[ota] = total;
    end
  endtask

  // OTA input besides the summing node: trim, added offset and noise
  function automatic real own_input(input int ota);
    return trim(code_held[ota], quarter_held[ota]) + extra_offset[ota] + input_noise[ota];
  endfunction

  // Capacitors of the selected range, one side (F)

  function automatic real cap(input int which);
    return units[range_150][which] * unit_cap;
  endfunction

  function automatic real integrating(input int ota);
    return ota == 1 ? cap(CA) : cap(CB);
  endfunction

  // Charge balance on a summing node whose switched capacitors add up to `switched`
  task automatic settle(input int ota, input real switched);
    real total, own;
    total = integrating(ota) + switched;
    own = own_input(ota);
    if (orst_held) out[ota] = 0.0;
    else out[ota] = balance(total, integrating(ota), total * own - charge[ota]);
    sum_node[ota] = (charge[ota] + integrating(ota) * out[ota]) / total;
  endtask

  // p2: the sampling capacitors join the summing nodes, integrator 1 first since
  // C4 takes V1 as it settles. The left plates of C5, C6 and C4 are cross-coupled,
  // so they sample -Vout and take -V1.
  task automatic transfer();
    real c1, c4, c5, c6, taken;

    c1 = cap(C1);
    c4 = cap(C4);
    c5 = cap(C5);
    c6 = cap(C6);

    // integrator 1: V1 += K1 Vin - K5 Vout
    charge[1] = charge[1] - c1 * (sample_in + ktc(c1)) - c5 * (sample_c5 + ktc(c5));
    settle(1, c1 + c5);
    charge[1] = charge[1] - (c1 + c5) * sum_node[1];

    // integrator 2: Vout += K4 V1 - K6 Vout
    taken = -out[1] + ktc(c4);
    charge[2] = charge[2] - c6 * (sample_c6 + ktc(c6)) + c4 * taken;
    settle(2, c4 + c6);
    charge[2] = charge[2] - (c4 + c6) * sum_node[2];
  endtask

  // Range change at the start of p1. A bank of the integrating capacitor that leaves
  // takes its charge with it. Out of the bank's range its plates sit on vcmi and on the
  // OTA output, so it joins carrying -out times its capacitance and the output holds.
  task automatic change_range(input bit to_150);
    int ota;
    real old_cap, new_cap;
    for (ota = 1; ota <= 2; ota++) begin
      old_cap = integrating(ota);
      range_150 = to_150;
      new_cap = integrating(ota);
      range_150 = !to_150;
      if (new_cap < old_cap) charge[ota] -= (old_cap - new_cap) * (sum_node[ota] - out[ota]);
      else charge[ota] -= (new_cap - old_cap) * out[ota];
    end
    range_150 = to_150;
  endtask

  // OTA load in calibration, the 150 Hz configuration with the CA bank parked on vcm
  function automatic real calibration_load(input int ota);
    if (ota == 1) return units[1][CA] * unit_cap;
    return (units[1][CB] + units_co) * unit_cap + ADC_LOAD_F;
  endfunction

  // Open loop with the inputs on vcmi, backward Euler in four steps a phase
  task automatic open_loop();
    int ota, step;
    real rate;
    for (ota = 1; ota <= 2; ota++) begin
      sum_node[ota] = 0.0;
      if (orst_held) begin
        out[ota] = 0.0;
        continue;
      end
      rate = gm * HALF_PERIOD / 4.0 / calibration_load(ota);
      for (step = 0; step < 4; step++)
        out[ota] = balance(rate, 1.0, out[ota] + rate * own_input(ota));
    end
  endtask

  // Clock phases

  real added;

  initial begin
    read_parameters();
    set_flicker_poles();
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    noise_on = !$test$plusargs("quiet");
    if (!$value$plusargs("offset1=%f", added)) added = 0.0;
    extra_offset[1] = added;
    if (!$value$plusargs("offset2=%f", added)) added = 0.0;
    extra_offset[2] = added;
    cmp_offset[1] = 0.0;
    cmp_offset[2] = 0.0;
    for (int ota = 1; ota <= 2; ota++)
      for (int pole = 0; pole < FLICKER_POLES; pole++) flicker[ota][pole] = 0.0;
    code_held[1] = '0;
    code_held[2] = '0;
    quarter_held[1] = 1'b0;
    quarter_held[2] = 1'b0;
    charge[1] = 0.0;
    charge[2] = 0.0;
    sum_node[1] = 0.0;
    sum_node[2] = 0.0;
    out[1] = 0.0;
    out[2] = 0.0;
    calibrating = 1'b1;
    orst_held = 1'b1;
    p1_ran = 1'b0;
    range_150 = 1'b1;
    input_noise[1] = 0.0;
    input_noise[2] = 0.0;
  end

  always @(posedge clk or negedge clk) begin

    // the phase that has just ended
    if (calibrating) open_loop();
    else if (!clk && p1_ran) begin
      sample_in = vin;
      sample_c5 = -out[2];
      sample_c6 = -out[2];
    end

    // the phase that starts, once the logic has moved
    #1;
    draw_input_noise();
    code_held[1] = code1;
    code_held[2] = code2;
    quarter_held[1] = quarter1;
    quarter_held[2] = quarter2;
    orst_held = orst;
    if (cal && !calibrating) begin
      sum_node[1] = 0.0;
      sum_node[2] = 0.0;
    end else if (!cal && calibrating) begin
      // the summing nodes leave vcmi holding CA's and CB's charge
      charge[1] = -integrating(1) * out[1];
      charge[2] = -integrating(2) * out[2];
      p1_ran = 1'b0;
    end
    calibrating = cal;

    if (!calibrating && clk) begin
      // p1: the outputs hold their charge
      if (rng != range_150) change_range(rng);
      settle(1, 0.0);
      settle(2, 0.0);
      p1_ran = 1'b1;
    end else if (!calibrating && p1_ran) begin
      transfer();
    end
  end

  // StrongARM comparators on each OTA's output
  initial begin
    cmp1 = 1'b0;
    cmp2 = 1'b0;
  end

  always @(posedge strobe1) begin
    #(CMP_DECISION_NS);
    cmp1 = out[1] > cmp_offset[1];
  end

  always @(posedge strobe2) begin
    #(CMP_DECISION_NS);
    cmp2 = out[2] > cmp_offset[2];
  end

endmodule
