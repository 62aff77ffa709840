// balf_cal with one input and one output vector, for ngspice's d_cosim.
// The cosim maps the first net of each SPICE bit list to the vector's MSB.

`timescale 1ns / 1ps

module balf_cal_cosim (
    input  wire [24:0] inputs,
    output wire [24:0] outputs
);

  wire [7:0] code1, code2;
  wire quarter1, quarter2, cal, orst, strobe1, strobe2, done, rng, load_error;

  balf_cal core (
      .clk       (inputs[24]),
      .rst_n     (inputs[23]),
      .cal_req   (inputs[22]),
      .range_sel (inputs[21]),
      .cmp1      (inputs[20]),
      .cmp2      (inputs[19]),
      .load_req  (inputs[18]),
      .nvm_word  (inputs[17:0]),
      .code1     (code1),
      .code2     (code2),
      .quarter1  (quarter1),
      .quarter2  (quarter2),
      .cal       (cal),
      .orst      (orst),
      .strobe1   (strobe1),
      .strobe2   (strobe2),
      .done      (done),
      .rng       (rng),
      .load_error(load_error)
  );

  assign outputs = {code1, code2, quarter1, quarter2, cal, orst, strobe1, strobe2, done, rng, load_error};

endmodule
