// Model bench: balf_cal and balf_model in one Icarus run, driven by a schedule file

`timescale 1ns / 1ps

module balf_bench;

  localparam real PERIOD_NS = 1.0e9 / 32768.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_req = 1'b0;
  logic range_sel = 1'b1;
  logic cmp1, cmp2;
  logic [7:0] code1, code2;
  logic quarter1, quarter2, cal, orst, strobe1, strobe2, done, rng;

  // No NVM load
  logic load_req = 1'b0;
  logic [17:0] nvm_word = '0;
  logic load_error;
  real vin = 0.0;
  real v1, vout;

  balf_cal logic_block (.*);
  balf_model model (.*);

  // Schedule: one line a clock cycle, "vin range_sel cal_req"; vin is sampled at
  // the cycle's falling clk edge, the pins move a quarter period after it
  string schedule_path, out_path;
  real reset_ns;
  int schedule, output_file, cycles, cycle, fields;
  real next_vin;
  int next_range, next_request;
  string line;

  // Trim code as a signed number of half LSBs
  function automatic int half_lsbs(input logic [7:0] code);
    return code[7] ? -int'(code[6:0]) : int'(code[6:0]);
  endfunction

  // clk rises at half a period and falls at every whole one
  initial begin
    #(PERIOD_NS / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  initial begin
    if (!$value$plusargs("schedule=%s", schedule_path) || !$value$plusargs("out=%s", out_path)
        || !$value$plusargs("reset_ns=%f", reset_ns)) begin
      $display("balf_bench: needs +schedule=FILE +out=FILE +reset_ns=T");
      $fatal(1);
    end
    schedule = $fopen(schedule_path, "r");
    if (schedule == 0) begin
      $display("balf_bench: can't open %s", schedule_path);
      $fatal(1);
    end
    output_file = $fopen(out_path, "w");
    if (output_file == 0) begin
      $display("balf_bench: can't write %s", out_path);
      $fatal(1);
    end
    $fdisplay(output_file, "cycle vout v1 done cal code1_half_lsb code2_half_lsb");
    fork
      begin
        #(reset_ns) rst_n = 1'b1;
      end
    join_none

    cycle = 0;
    while ($fgets(line, schedule)) begin
      fields = $sscanf(line, "%f %d %d", next_vin, next_range, next_request);
      if (fields != 3) begin
        $display("balf_bench: %s: line %0d is not \"vin range_sel cal_req\"", schedule_path, cycle + 1);
        $fatal(1);
      end
      cycle++;

      // held output of the cycle, as the ADC takes it just before clk falls
      #(cycle * PERIOD_NS - 100.0 - $realtime);
      $fdisplay(output_file, "%0d %.9e %.9e %0d %0d %0d %0d", cycle, vout, v1, done, cal,
                half_lsbs(code1), half_lsbs(code2));
      #(cycle * PERIOD_NS - 10.0 - $realtime) vin = next_vin;
      #(cycle * PERIOD_NS + PERIOD_NS / 4 - $realtime);
      range_sel = next_range[0];
      cal_req = next_request[0];
    end
    $fclose(output_file);
    $finish;
  end

endmodule
