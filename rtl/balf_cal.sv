// Offset calibration of both BALF OTAs.
//
// A rising edge on cal_req runs nine 10-cycle decisions on both OTAs at once in
// the calibration configuration: the sign at code 0, then seven SAR bits MSB
// first (mag5 to mag0 and the half-LSB bit), then one sign-sign LMS step of half
// an LSB, decided with the quarter-LSB cell on and saturating at full scale, so
// done rises 94 cycles after the request. A rising edge on load_req instead
// writes the two codes of the NVM word within a short calibration frame, so done
// rises four cycles after it, or sets load_error and calibrates if the word fails
// its parity check. Reset holds the calibration configuration for 34 cycles, and
// a request made meanwhile is served when the hold ends.

`timescale 1ns / 1ps

module balf_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_req,
    input  logic        load_req,
    input  logic [17:0] nvm_word,
    input  logic        range_sel,
    input  logic        cmp1,
    input  logic        cmp2,
    output logic [7:0]  code1,
    output logic [7:0]  code2,
    output logic        quarter1,
    output logic        quarter2,
    output logic        cal,
    output logic        orst,
    output logic        strobe1,
    output logic        strobe2,
    output logic        done,
    output logic        rng,
    output logic        load_error
);

  localparam int HOLD_CYCLES = 34;
  localparam int DECISION_CYCLES = 10;
  localparam int LMS_STEP = 8;

  localparam logic [2:0] HOLD = 3'd0;
  localparam logic [2:0] IDLE = 3'd1;
  localparam logic [2:0] SETTLE = 3'd2;
  localparam logic [2:0] DECIDE = 3'd3;
  localparam logic [2:0] FINISH = 3'd4;
  localparam logic [2:0] LOAD = 3'd5;

  logic [2:0]  state;
  logic [5:0]  count;
  logic [3:0]  step;
  logic        pending;
  logic        load_pending;
  logic        in_cal;
  logic [17:0] word;
  logic        word_good;

  // Reset synchroniser
  logic reset_meta, reset_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta   <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta   <= 1'b1;
      reset_sync_n <= reset_meta;
    end

  // Request and range synchronisers
  logic request_meta, request_sync, request_last;
  logic load_meta, load_sync, load_last;
  logic range_meta, range_sync;
  logic request, load;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      request_meta <= 1'b0;
      request_sync <= 1'b0;
      request_last <= 1'b0;
      load_meta    <= 1'b0;
      load_sync    <= 1'b0;
      load_last    <= 1'b0;
      range_meta   <= 1'b1;
      range_sync   <= 1'b1;
    end else begin
      request_meta <= cal_req;
      request_sync <= request_meta;
      request_last <= request_sync;
      load_meta    <= load_req;
      load_sync    <= load_meta;
      load_last    <= load_sync;
      range_meta   <= range_sel;
      range_sync   <= range_meta;
    end

  assign request = request_sync & ~request_last;
  assign load    = load_sync & ~load_last;

  // NVM word check. OTA2's nine bits take odd parity, so a blank word of all
  // zeros or all ones never passes.
  assign word_good = (^word[8:0] == 1'b0) && (^word[17:9] == 1'b1);

  // Sequencer and code registers
  //
  // code[6:0] is the magnitude in half-LSB units, with the half cell as its LSB.
  logic       cmp1_keep, cmp2_keep;
  logic [6:0] bit_mask;
  logic [6:0] mag1_kept, mag2_kept;

  assign cmp1_keep = (cmp1 == code1[7]);
  assign cmp2_keep = (cmp2 == code2[7]);

  // Magnitude bit under trial in steps 1 to 7 (step 1 is mag5, step 7 half)
  assign bit_mask  = 7'b1000000 >> (step - 4'd1);
  assign mag1_kept = cmp1_keep ? code1[6:0] : (code1[6:0] & ~bit_mask);
  assign mag2_kept = cmp2_keep ? code2[6:0] : (code2[6:0] & ~bit_mask);

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      state        <= HOLD;
      count        <= '0;
      step         <= '0;
      pending      <= 1'b0;
      load_pending <= 1'b0;
      in_cal       <= 1'b1;
      word         <= '0;
      code1        <= '0;
      code2        <= '0;
      quarter1     <= 1'b0;
      quarter2     <= 1'b0;
      orst         <= 1'b1;
      strobe1      <= 1'b0;
      strobe2      <= 1'b0;
      done         <= 1'b0;
      rng          <= 1'b1;
      load_error   <= 1'b0;
    end else begin
      case (state)

        // Start-up hold in the calibration configuration
        HOLD: begin
          pending      <= pending | request;
          load_pending <= load_pending | load;
          if (count == 6'(HOLD_CYCLES)) begin
            count        <= '0;
            pending      <= 1'b0;
            load_pending <= 1'b0;
            if (pending | request) begin
              state <= SETTLE;
            end else if (load_pending | load) begin
              state <= LOAD;
              word  <= nvm_word;
            end else begin
              state  <= IDLE;
              in_cal <= 1'b0;
            end
          end else begin
            count <= count + 6'd1;
          end
        end

        // The output short ends here, half a cycle after cal has fallen. Released
        // before cal, the OTAs would integrate their own offset onto CA with the
        // summing nodes still on vcmi and start filtering from tens of mV.
        IDLE: begin
          orst <= 1'b0;
          if (request | load) begin
            state  <= request ? SETTLE : LOAD;
            in_cal <= 1'b1;
            done   <= 1'b0;
            rng    <= 1'b1;
            word   <= nvm_word;
          end else begin
            rng <= range_sync;
          end
        end

        // One cycle for the CMFB with the summing nodes on vcmi. The codes
        // are cleared and the outputs shorted only here, after cal has risen
        // on the falling edge, so neither happens while the filter runs.
        // A load writes its codes at the same point and ends as a calibration
        // does, or starts one here if its word fails a check.
        SETTLE, LOAD: begin
          orst <= 1'b1;
          if (state == LOAD && word_good) begin
            state      <= FINISH;
            code1      <= word[7:0];
            code2      <= word[16:9];
            load_error <= 1'b0;
          end else begin
            state <= DECIDE;
            count <= '0;
            step  <= '0;
            code1 <= '0;
            code2 <= '0;
            if (state == LOAD) load_error <= 1'b1;
          end
        end

        DECIDE: begin
          if (count != 6'(DECISION_CYCLES - 1)) begin
            count   <= count + 6'd1;
            orst    <= 1'b0;
            strobe1 <= (count == 6'(DECISION_CYCLES - 2));
            strobe2 <= (count == 6'(DECISION_CYCLES - 2));
          end else begin
            count   <= '0;
            step    <= step + 4'd1;
            orst    <= 1'b1;
            strobe1 <= 1'b0;
            strobe2 <= 1'b0;

            if (step == 4'd0) begin
              // Sign decision, then trial of mag5
              code1 <= {cmp1, 7'b1000000};
              code2 <= {cmp2, 7'b1000000};
            end else if (step != 4'(LMS_STEP)) begin
              // Keep the trial bit while the residual keeps its sign
              code1[6:0] <= mag1_kept | (bit_mask >> 1);
              code2[6:0] <= mag2_kept | (bit_mask >> 1);
              if (step == 4'(LMS_STEP - 1)) begin
                quarter1 <= 1'b1;
                quarter2 <= 1'b1;
              end
            end else begin
              // Sign-sign LMS step of one half LSB, saturating at 127
              quarter1 <= 1'b0;
              quarter2 <= 1'b0;
              if (cmp1_keep && code1[6:0] != 7'd127) code1[6:0] <= code1[6:0] + 7'd1;
              if (cmp2_keep && code2[6:0] != 7'd127) code2[6:0] <= code2[6:0] + 7'd1;
              state <= FINISH;
            end
          end
        end

        // Integrator reset in the calibration configuration, then back to
        // filtering. rng follows range_sel again only from the next cycle,
        // after cal has fallen, so rng is 1 whenever cal is 1.
        FINISH: begin
          state  <= IDLE;
          in_cal <= 1'b0;
          done   <= 1'b1;
        end

        default: begin
          state  <= IDLE;
          in_cal <= 1'b0;
          orst <= 1'b0;
        end
      endcase
    end

  // cal moves on the falling edge so that the clock generator can gate the
  // filter phases in the middle of p2 without a runt pulse.
  always_ff @(negedge clk or negedge reset_sync_n)
    if (!reset_sync_n) cal <= 1'b1;
    else cal <= in_cal;

endmodule
