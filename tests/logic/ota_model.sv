// OTA in its calibration configuration, with trim DAC and comparator

`timescale 1ns / 1ps

module ota_model (
    input  logic       clk,
    input  logic       cal,
    input  logic       orst,
    input  logic       strobe,
    input  logic [6:0] code,
    input  logic       half,
    output logic       q
);

  // Set by the testbench
  real offset = 0.0;       // input-referred offset (V)
  real lsb = 100e-6;       // DAC step, input-referred (V)
  real gain = 790.0;       // open-loop gain reached over eight cycles
  real cmp_offset = 0.0;   // comparator offset at the OTA output (V)
  real decide_ns = 500.0;  // comparator decision time

  real output_v = 0.0;

  function automatic real residual();
    real correction;
    correction = ($itor(code[5:0]) + (half ? 0.5 : 0.0)) * lsb;
    return code[6] ? offset - correction : offset + correction;
  endfunction

  // One integration step per cycle while the outputs are released. The
  // always block reads orst and code as they were through the cycle that
  // has just ended.
  always @(posedge clk)
    if (orst) output_v = 0.0;
    else if (cal) output_v = output_v + gain / 8.0 * residual();

  initial q = 1'b0;

  always @(posedge strobe) begin
    #(decide_ns);
    q = (output_v > cmp_offset);
  end

endmodule
