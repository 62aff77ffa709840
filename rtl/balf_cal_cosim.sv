// balf_cal with one input and one output vector, for ngspice's d_cosim.
// The cosim maps the first net of each SPICE bit list to the vector's MSB.

`timescale 1ns / 1ps

module balf_cal_cosim (
    input  wire [5:0]  inputs,
    output wire [23:0] outputs
);

  wire [7:0] code1, code2;
  wire quarter1, quarter2, cal, orst, strobe1, strobe2, done, rng;

  balf_cal core (
      .clk      (inputs[5]),
      .rst_n    (inputs[4]),
      .cal_req  (inputs[3]),
      .range_sel(inputs[2]),
      .cmp1     (inputs[1]),
      .cmp2     (inputs[0]),
      .code1    (code1),
      .code2    (code2),
      .quarter1 (quarter1),
      .quarter2 (quarter2),
      .cal      (cal),
      .orst     (orst),
      .strobe1  (strobe1),
      .strobe2  (strobe2),
      .done     (done),
      .rng      (rng)
  );

  assign outputs = {code1, code2, quarter1, quarter2, cal, orst, strobe1, strobe2, done, rng};

endmodule
