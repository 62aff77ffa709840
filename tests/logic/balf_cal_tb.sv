// Self-checking testbench of balf_cal around the real-number model of the filter

`timescale 1ns / 1ps

module balf_cal_tb;

  localparam real PERIOD_NS = 1.0e9 / 32768.0;
  localparam int CAL_CYCLES = 94;
  localparam int RESET_CAL_CYCLES = 128;
  localparam int DECISIONS = 9;
  localparam int TIMEOUT_CYCLES = 400;
  localparam int SYNC_CYCLES = 2;
  localparam int LOAD_DONE_CYCLES = 6;
  localparam int TRACE_CYCLES = 400;
  localparam int HOLD_END_CYCLES = 36;

  logic clk, rst_n, cal_req, load_req, range_sel, cmp1, cmp2;
  logic [17:0] nvm_word;
  logic [7:0] code1, code2;
  logic quarter1, quarter2, cal, orst, strobe1, strobe2, done, rng, load_error;

  logic [7:0] model_code1, model_code2;
  logic model_clk, model_quarter1, model_quarter2, model_cal, model_orst, model_rng;
  logic model_strobe1, model_strobe2;
  real vin = 0.0, v1, vout;

  balf_cal dut (.*);

  // The model sees the outputs only when they are known, so an unknown output
  // during the reset test does not turn its state into X.
  assign model_clk     = (clk === 1'b1);
  assign model_code1    = $isunknown(code1) ? 8'd0 : code1;
  assign model_code2    = $isunknown(code2) ? 8'd0 : code2;
  assign model_quarter1 = (quarter1 === 1'b1);
  assign model_quarter2 = (quarter2 === 1'b1);
  assign model_cal      = (cal === 1'b1);
  assign model_orst     = (orst === 1'b1);
  assign model_rng      = (rng !== 1'b0);
  assign model_strobe1  = (strobe1 === 1'b1);
  assign model_strobe2  = (strobe2 === 1'b1);

  logic q1, q2;
  logic drive_comparators = 1'b1;
  logic cmp1_force, cmp2_force;

  balf_model model (.clk(model_clk), .cal(model_cal), .orst(model_orst), .rng(model_rng),
                    .code1(model_code1), .code2(model_code2), .quarter1(model_quarter1),
                    .quarter2(model_quarter2), .strobe1(model_strobe1), .strobe2(model_strobe2),
                    .vin(vin), .cmp1(q1), .cmp2(q2), .v1(v1), .vout(vout));

  assign cmp1 = drive_comparators ? q1 : cmp1_force;
  assign cmp2 = drive_comparators ? q2 : cmp2_force;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  // Clock and edge count
  logic clock_run = 1'b0;
  int edge_count = 0;
  realtime last_rise = -1.0, last_fall = -1.0;

  initial clk = 1'bx;

  always begin
    wait (clock_run);
    #(PERIOD_NS / 2) clk = 1'b1;
    #(PERIOD_NS / 2) clk = 1'b0;
  end

  always @(posedge clk) begin
    edge_count = edge_count + 1;
    last_rise  = $realtime;
  end

  always @(negedge clk) last_fall = $realtime;

  task automatic wait_rises(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Drive inputs mid-cycle, as an asynchronous host would
  task automatic at_fall();
    @(negedge clk);
    #1;
  endtask

  // Monitors
  logic checking = 1'b0;
  realtime reset_time = -1.0;

  always @(negedge rst_n) reset_time = $realtime;

  // Codes change only in calibration and on reset
  always @(code1 or code2)
    if (checking && rst_n === 1'b1 && cal !== 1'b1)
      fail($sformatf("codes changed to %b %b with cal low", code1, code2));

  // cal changes after a falling edge, every other output after a rising one
  always @(cal)
    if (checking && $realtime != reset_time && $realtime != last_fall)
      fail("cal changed away from a falling clock edge");

  always @(code1 or code2 or quarter1 or quarter2 or orst or strobe1 or strobe2 or done or rng or load_error)
    if (checking && $realtime != reset_time && $realtime != last_rise)
      fail("an output changed away from a rising clock edge");

  // Leaving the calibration configuration, the output short must not end before cal
  // (released while cal is high, it must be for a decision, so cal stays high past the next falling edge)
  always @(negedge orst)
    if (checking && rst_n === 1'b1) begin
      #0;
      if (cal === 1'b1) begin
        @(negedge clk);
        #1;
        if (cal !== 1'b1) fail("orst released half a cycle before cal, with the summing nodes still on vcmi");
      end
    end

  // rng is 1 whenever cal is
  always @(cal or rng)
    if (checking) begin
      #0;
      if (cal === 1'b1 && rng !== 1'b1) fail("rng low during calibration");
    end

  // Decision sequence: one orst cycle, eight amplifying cycles, one strobe
  // cycle, seen on every rising edge. The quarter cell is on from the orst
  // cycle of the last decision to its strobe, and never before.
  int since_orst = 0, strobe_count = 0, quarter_cycles = 0, decision = 0;

  always @(posedge cal or negedge rst_n) decision = 0;

  always @(posedge clk) begin
    #1;
    if (checking && rst_n === 1'b1) begin
      if (strobe1 !== strobe2) fail("strobe1 and strobe2 differ");
      if (quarter1 !== quarter2) fail("quarter1 and quarter2 differ");
      if (orst === 1'b1) begin
        if (strobe1 === 1'b1) fail("strobe with the outputs shorted");
        since_orst = 0;
      end else begin
        since_orst++;
      end
      if (strobe1 === 1'b1) begin
        strobe_count++;
        decision++;
        if (since_orst != 9) fail($sformatf("strobe %0d cycles after orst fell, expected 9", since_orst));
        if (cal !== 1'b1) fail("strobe outside calibration");
        if ((quarter1 === 1'b1) != (decision == DECISIONS))
          fail($sformatf("quarter %b at strobe %0d of a calibration", quarter1, decision));
      end
      if (quarter1 === 1'b1) begin
        quarter_cycles++;
        if (cal !== 1'b1) fail("quarter high outside calibration");
        if (decision != DECISIONS - 1 && !(decision == DECISIONS && strobe1 === 1'b1))
          fail($sformatf("quarter high after %0d strobes, outside the last decision", decision));
      end
      if (cal !== 1'b1 && orst === 1'b1) fail("orst high outside calibration");
    end
  end

  // Outputs one ns after each rising edge from a request on, the first sample
  // after request_edge
  logic [7:0] trace_code1[TRACE_CYCLES], trace_code2[TRACE_CYCLES];
  logic trace_cal[TRACE_CYCLES], trace_orst[TRACE_CYCLES], trace_done[TRACE_CYCLES];
  logic trace_strobe[TRACE_CYCLES], trace_quarter[TRACE_CYCLES];
  int trace_length = 0;
  logic tracing = 1'b0;

  always @(posedge clk) begin
    #1;
    if (tracing && trace_length < TRACE_CYCLES) begin
      trace_code1[trace_length]   = code1;
      trace_code2[trace_length]   = code2;
      trace_cal[trace_length]     = cal;
      trace_orst[trace_length]    = orst;
      trace_done[trace_length]    = done;
      trace_strobe[trace_length]  = strobe1;
      trace_quarter[trace_length] = quarter1;
      trace_length++;
    end
  end

  task automatic start_trace();
    trace_length = 0;
    tracing = 1'b1;
  endtask

  // First sample at which done has risen, or -1
  function automatic int done_rise();
    for (int i = 1; i < trace_length; i++)
      if (trace_done[i] === 1'b1 && trace_done[i - 1] === 1'b0) return i;
    return -1;
  endfunction

  // First sample whose codes differ from these, or -1
  function automatic int first_change(input logic [7:0] from1, input logic [7:0] from2);
    for (int i = 0; i < trace_length; i++)
      if (trace_code1[i] !== from1 || trace_code2[i] !== from2) return i;
    return -1;
  endfunction

  // Samples in a row with orst high, up to and including this one
  function automatic int orst_run(input int last);
    int cycles;
    cycles = 0;
    for (int i = last; i >= 0 && trace_orst[i] === 1'b1; i--) cycles++;
    return cycles;
  endfunction

  // Request handling
  int request_edge, done_edge;

  task automatic request_pulse(input int width_cycles);
    at_fall();
    cal_req = 1'b1;
    request_edge = edge_count + 1;
    start_trace();
    repeat (width_cycles) @(negedge clk);
    #1 cal_req = 1'b0;
  endtask

  // Host side of a load: the word a cycle ahead, then load_req for three cycles,
  // so done has fallen on return
  task automatic load_pulse(input logic [17:0] value);
    at_fall();
    nvm_word = value;
    at_fall();
    load_req = 1'b1;
    request_edge = edge_count + 1;
    start_trace();
    repeat (3) @(negedge clk);
    #1 load_req = 1'b0;
  endtask

  // Word with both parity bits right: even over OTA1's nine bits, odd over OTA2's
  function automatic logic [17:0] word_for(input logic [7:0] first, input logic [7:0] second);
    return {~^second, second, ^first, first};
  endfunction

  // Wait for done to rise; returns the cycles from request_edge
  task automatic wait_done(output int cycles);
    int waited;
    waited = 0;
    while (done !== 1'b1 && waited < TIMEOUT_CYCLES) begin
      @(posedge clk or posedge done);
      if (done !== 1'b1) waited++;
    end
    if (done !== 1'b1) begin
      fail("done never rose");
      cycles = -1;
    end else begin
      done_edge = edge_count;
      cycles = done_edge - request_edge;
    end
  endtask

  // Trim DAC levels come from the model, with its own step and full scale

  function automatic real level(input int half_lsbs);
    return model.trim({1'b0, 7'(half_lsbs)}, 1'b0);
  endfunction

  // Offset at a fractional position on the DAC's scale, in half LSBs (sign as for cancels)
  function automatic real at_level(input real position);
    real magnitude;
    int below;
    magnitude = position < 0 ? -position : position;
    below = magnitude > 126.0 ? 126 : $rtoi(magnitude);
    magnitude = level(below) + (magnitude - below) * (level(below + 1) - level(below));
    return position < 0 ? -magnitude : magnitude;
  endfunction

  // Expected code: the level nearest to the offset, so at most 127 half LSBs
  function automatic int nearest(input real offset);
    real magnitude, error, best_error;
    int best;
    magnitude = offset < 0 ? -offset : offset;
    best = 0;
    best_error = magnitude;
    for (int code = 1; code <= 127; code++) begin
      error = magnitude - level(code);
      if (error < 0) error = -error;
      if (error < best_error) begin
        best = code;
        best_error = error;
      end
    end
    return offset < 0 ? -best : best;
  endfunction

  // A comparator offset moves every decision by its size over the OTA's gain in the
  // eight amplifying cycles, so the codes cancel the OTA's offset less this much.
  function automatic real input_referred(input int ota, input real cmp_offset);
    return cmp_offset * model.calibration_load(ota) / (model.gm * 8.0 * PERIOD_NS * 1e-9);
  endfunction

  // Total input offset of each OTA. The model's transfer curve may cross zero
  // off zero, so that offset is taken out of the added one.
  real offset1, offset2;

  task automatic set_offsets(input real total1, input real total2);
    offset1 = total1;
    offset2 = total2;
    model.extra_offset[1] = total1 + model.input_for(0.0);
    model.extra_offset[2] = total2 + model.input_for(0.0);
  endtask

  // Offset in half LSBs that a code cancels (sign 1 moves the output negative)
  function automatic int cancels(input logic [7:0] code);
    return code[7] ? int'(code[6:0]) : -int'(code[6:0]);
  endfunction

  // What is left at an OTA's input with the code that the model holds, noise off
  function automatic real residual(input int ota);
    return model.own_input(ota) - model.input_for(0.0);
  endfunction

  // A tolerance of 0 needs the model's noise off
  task automatic calibrate_and_check(input real total1, input real total2,
                                     input real cmp_offset1, input real cmp_offset2,
                                     input int tolerance);
    int cycles, expect1, expect2;
    set_offsets(total1, total2);
    model.cmp_offset[1] = cmp_offset1;
    model.cmp_offset[2] = cmp_offset2;
    strobe_count = 0;
    quarter_cycles = 0;

    request_pulse(3);
    wait_done(cycles);
    if (cycles != CAL_CYCLES) fail($sformatf("done after %0d cycles, expected %0d", cycles, CAL_CYCLES));
    if (strobe_count != DECISIONS)
      fail($sformatf("%0d strobes in a calibration, expected %0d", strobe_count, DECISIONS));
    if (quarter_cycles != 10) fail($sformatf("quarter high for %0d cycles, expected 10", quarter_cycles));

    expect1 = nearest(total1 - input_referred(1, cmp_offset1));
    expect2 = nearest(total2 - input_referred(2, cmp_offset2));
    if (cancels(code1) > expect1 + tolerance || cancels(code1) < expect1 - tolerance)
      fail($sformatf("OTA1 offset %0.1f uV, LSB %0.1f uV, noise %0d: code cancels %0d, expected %0d",
                     total1 * 1e6, model.lsb * 1e6, model.noise_on, cancels(code1), expect1));
    if (cancels(code2) > expect2 + tolerance || cancels(code2) < expect2 - tolerance)
      fail($sformatf("OTA2 offset %0.1f uV, LSB %0.1f uV, noise %0d: code cancels %0d, expected %0d",
                     total2 * 1e6, model.lsb * 1e6, model.noise_on, cancels(code2), expect2));
    wait_rises(3);
  endtask

  // An offset a twentieth of a half LSB beside a decision level leaves either that
  // twentieth (2.8 uV with the typed-in LSB) or a quarter LSB less it. A wrong last
  // decision leaves a quarter LSB plus the twentieth, so the margin stays below it.
  localparam real RESIDUAL_MARGIN_V = 1e-6;

  task automatic check_residual(input real position);
    real limit, left1, left2;
    calibrate_and_check(at_level(position), at_level(-position), 0.0, 0.0, 0);
    limit = model.lsb / 4 + RESIDUAL_MARGIN_V;
    left1 = residual(1);
    left2 = residual(2);
    if (left1 > limit || left1 < -limit)
      fail($sformatf("OTA1 offset at %0.2f half LSBs leaves %0.2f uV, limit %0.2f uV",
                     position, left1 * 1e6, limit * 1e6));
    if (left2 > limit || left2 < -limit)
      fail($sformatf("OTA2 offset at %0.2f half LSBs leaves %0.2f uV, limit %0.2f uV",
                     -position, left2 * 1e6, limit * 1e6));
  endtask

  // Load of a word that passes its checks. The codes must change once, at a
  // rising edge with cal already high and done low, and the output short must
  // then end the frame exactly as it ends a calibration (calibration_orst cycles
  // up to done, low on the next edge).
  int calibration_orst = -1;

  task automatic load_and_check(input logic [7:0] first, input logic [7:0] second);
    logic [7:0] old1, old2;
    int cycles, write, rise;
    old1 = code1;
    old2 = code2;
    load_pulse(word_for(first, second));
    wait_done(cycles);
    wait_rises(3);
    tracing = 1'b0;

    rise = done_rise();
    write = first_change(old1, old2);
    if (rise < 0) begin
      fail($sformatf("load of %b %b: done did not fall and rise", first, second));
      return;
    end
    if (rise > SYNC_CYCLES + LOAD_DONE_CYCLES)
      fail($sformatf("load: done rose %0d cycles after the synchronised edge, at most %0d allowed",
                     rise - SYNC_CYCLES, LOAD_DONE_CYCLES));
    if (code1 !== first || code2 !== second)
      fail($sformatf("load: codes %b %b, expected %b %b", code1, code2, first, second));
    if (load_error !== 1'b0) fail("load_error high after a good word");

    if (old1 === first && old2 === second) begin
      if (write >= 0) fail("load: codes moved while loading the same codes");
    end else if (write < 0) begin
      fail("load: codes never written");
    end else begin
      if (trace_cal[write] !== 1'b1) fail("load: codes written with cal low");
      if (trace_done[write] !== 1'b0) fail("load: codes written before done fell");
      if (write >= rise) fail("load: codes written after done rose");
      for (int i = write; i < trace_length; i++)
        if (trace_code1[i] !== first || trace_code2[i] !== second) begin
          fail("load: codes written twice");
          break;
        end
      if (rise - orst_run(rise) + 1 < write) fail("load: orst rose before the codes were written");
    end

    if (orst_run(rise) != calibration_orst)
      fail($sformatf("load: orst high %0d cycles up to done, a calibration ends with %0d",
                     orst_run(rise), calibration_orst));
    if (trace_orst[rise + 1] !== 1'b0) fail("load: orst still high a cycle after done");
    if (trace_cal[rise + 1] !== 1'b0) fail("load: cal still high a cycle after done");
    for (int i = 0; i < trace_length; i++)
      if (trace_strobe[i] !== 1'b0 || trace_quarter[i] !== 1'b0) begin
        fail("load: strobe or quarter cell on");
        break;
      end
  endtask

  // Load of a word that fails a check: codes kept until the calibration clears
  // them, load_error set, and a whole calibration in the same frame, so cal
  // stays high and done rises CAL_CYCLES after load_req as for a calibration
  // request. The caller leaves non-zero codes beforehand.
  task automatic bad_load_and_check(input logic [17:0] value, input string name);
    logic [7:0] old1, old2;
    int cycles, clear, rise, first_cal, first_strobe;
    old1 = code1;
    old2 = code2;
    strobe_count = 0;
    quarter_cycles = 0;
    load_pulse(value);
    wait_done(cycles);
    wait_rises(2);
    tracing = 1'b0;

    rise = done_rise();
    clear = first_change(old1, old2);
    if (rise < 0) fail({name, ": done did not fall and rise"});
    if (cycles != CAL_CYCLES)
      fail($sformatf("%s: done %0d cycles after load_req, expected %0d", name, cycles, CAL_CYCLES));
    if (strobe_count != DECISIONS || quarter_cycles != 10)
      fail($sformatf("%s: %0d strobes and %0d quarter cycles, expected a calibration's", name,
                     strobe_count, quarter_cycles));

    first_strobe = -1;
    for (int i = trace_length - 1; i >= 0; i--)
      if (trace_strobe[i] === 1'b1) first_strobe = i;
    if (clear < 0 || trace_code1[clear] !== 8'd0 || trace_code2[clear] !== 8'd0)
      fail({name, ": codes changed before the calibration cleared them"});
    else if (first_strobe >= 0 && clear > first_strobe)
      fail({name, ": codes kept into the calibration's decisions"});

    first_cal = -1;
    for (int i = trace_length - 1; i >= 0; i--)
      if (trace_cal[i] === 1'b1) first_cal = i;
    if (first_cal < 0) fail({name, ": cal never rose"});
    else
      for (int i = first_cal; i <= rise; i++)
        if (trace_cal[i] !== 1'b1) begin
          fail({name, ": cal fell between the load and its calibration"});
          break;
        end

    if (load_error !== 1'b1) fail({name, ": load_error not set"});
    if (cancels(code1) != nearest(offset1) || cancels(code2) != nearest(offset2))
      fail($sformatf("%s: calibration's codes cancel %0d and %0d, expected %0d and %0d", name,
                     cancels(code1), cancels(code2), nearest(offset1), nearest(offset2)));
  endtask

  task automatic check_reset_state(input string when);
    if (code1 !== 8'd0 || code2 !== 8'd0) fail({when, ": codes not cleared"});
    if (cal !== 1'b1 || orst !== 1'b1) fail({when, ": not in the calibration configuration"});
    if (quarter1 !== 1'b0 || quarter2 !== 1'b0 || strobe1 !== 1'b0 || strobe2 !== 1'b0)
      fail({when, ": quarter or strobe high"});
    if (done !== 1'b0) fail({when, ": done high"});
    if (rng !== 1'b1) fail({when, ": rng low"});
    if (load_error !== 1'b0) fail({when, ": load_error high"});
  endtask

  // Reset test: count output bits that are ever unknown
  logic [24:0] unknown_bits = '0;

  task automatic sample_unknowns();
    logic [24:0] outputs;
    outputs = {code1, code2, quarter1, quarter2, cal, orst, strobe1, strobe2, done, rng, load_error};
    for (int i = 0; i < 25; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits[i] = 1'b1;
  endtask

  int cycles;
  int reset_edge;
  real file_lsb, file_full_scale;
  int rise;
  logic [7:0] kept1, kept2;
  real left1, left2;

  // Load back a calibration's own codes, with other codes loaded in between
  task automatic load_back(input real position);
    calibrate_and_check(at_level(position), at_level(-position / 2 - 0.3), 0.0, 0.0, 0);
    kept1 = code1;
    kept2 = code2;
    left1 = residual(1);
    left2 = residual(2);
    load_and_check(~kept1, ~kept2);
    load_and_check(kept1, kept2);
    if (residual(1) != left1 || residual(2) != left2)
      fail($sformatf("loaded codes %b %b leave %0.3f and %0.3f uV, their calibration %0.3f and %0.3f uV",
                     kept1, kept2, residual(1) * 1e6, residual(2) * 1e6, left1 * 1e6, left2 * 1e6));
  endtask

  // Nothing starts for a while: cal stays low
  task automatic check_quiet(input string when);
    wait_rises(1);
    start_trace();
    wait_rises(120);
    tracing = 1'b0;
    for (int i = 0; i < trace_length; i++)
      if (trace_cal[i] !== 1'b0) begin
        fail({when, ": cal rose again"});
        break;
      end
    if (done !== 1'b1) fail({when, ": done low"});
  endtask

  // Load requested at reset release or in the hold, served when the hold ends
  task automatic load_after_hold(input logic [7:0] first, input logic [7:0] second, input int delay);
    at_fall();
    rst_n = 1'b0;
    wait_rises(3);
    nvm_word = word_for(first, second);
    at_fall();
    rst_n = 1'b1;
    reset_edge = edge_count + 1;
    start_trace();
    repeat (delay) @(negedge clk);
    #1 load_req = 1'b1;
    request_edge = reset_edge;
    repeat (5) @(negedge clk);
    #1 load_req = 1'b0;
    wait_done(cycles);
    wait_rises(3);
    tracing = 1'b0;
    rise = done_rise();
    if (rise <= HOLD_END_CYCLES || rise > HOLD_END_CYCLES + LOAD_DONE_CYCLES)
      fail($sformatf("load %0d cycles after reset release: done at %0d, the hold ends at %0d",
                     delay, rise, HOLD_END_CYCLES));
    if (code1 !== first || code2 !== second || load_error !== 1'b0)
      fail($sformatf("load after the hold: codes %b %b, load_error %b", code1, code2, load_error));
    for (int i = 0; i <= HOLD_END_CYCLES && i < trace_length; i++)
      if (trace_code1[i] !== 8'd0 || trace_code2[i] !== 8'd0) begin
        fail("load requested in the hold: codes written before the hold ended");
        break;
      end
    for (int i = 0; i <= rise && i < trace_length; i++)
      if (trace_cal[i] !== 1'b1) begin
        fail("load requested in the hold: cal fell before done");
        break;
      end
    if (rise >= 0 && trace_orst[rise + 1] !== 1'b0) fail("load after the hold: orst high a cycle after done");
  endtask

  initial begin
    // Reset with every input unknown, then with the clock running
    rst_n = 1'bx;
    cal_req = 1'bx;
    load_req = 1'bx;
    nvm_word = 'x;
    range_sel = 1'bx;
    drive_comparators = 1'b0;
    cmp1_force = 1'bx;
    cmp2_force = 1'bx;
    #100 rst_n = 1'b0;
    #10 sample_unknowns();
    check_reset_state("reset, clock unknown");
    clock_run = 1'b1;
    repeat (5) begin
      @(posedge clk) #1 sample_unknowns();
    end
    check_reset_state("reset, clock running");

    // Release with every other input toggling at random
    at_fall();
    rst_n = 1'b1;
    repeat (200) begin
      at_fall();
      {cal_req, load_req, range_sel, cmp1_force, cmp2_force} = 5'($urandom);
      nvm_word = 18'($urandom);
      @(posedge clk) #1 sample_unknowns();
    end
    $display("reset_unknowns = %0d", $countones(unknown_bits));

    // Clean reset for the functional checks, noise off unless a check says otherwise
    model.noise_on = 1'b0;
    file_lsb = model.lsb;
    file_full_scale = model.full_scale;
    cal_req = 1'b0;
    load_req = 1'b0;
    nvm_word = '0;
    range_sel = 1'b1;
    drive_comparators = 1'b1;
    at_fall();
    rst_n = 1'b0;
    wait_rises(3);
    check_reset_state("reset");
    checking = 1'b1;

    // Start-up hold: cal falls 36 cycles after the release edge
    at_fall();
    rst_n = 1'b1;
    reset_edge = edge_count + 1;
    wait_rises(20);
    check_reset_state("start-up hold");
    @(negedge cal);
    if (edge_count - reset_edge != 36)
      fail($sformatf("hold ended %0d cycles after reset release, expected 36", edge_count - reset_edge));
    wait_rises(5);
    if (done !== 1'b0 || cal !== 1'b0 || orst !== 1'b0) fail("idle state after the hold");

    // Request together with the reset release
    at_fall();
    rst_n = 1'b0;
    wait_rises(3);
    set_offsets(at_level(26.6), at_level(-15.4));
    at_fall();
    rst_n = 1'b1;
    cal_req = 1'b1;
    request_edge = edge_count + 1;
    wait_rises(5);
    at_fall();
    cal_req = 1'b0;
    wait_done(cycles);
    if (cycles != RESET_CAL_CYCLES)
      fail($sformatf("done %0d cycles after a request at reset, expected %0d", cycles, RESET_CAL_CYCLES));
    if (cancels(code1) != nearest(offset1) || cancels(code2) != nearest(offset2))
      fail($sformatf("codes after the request at reset cancel %0d and %0d, expected %0d and %0d",
                     cancels(code1), cancels(code2), nearest(offset1), nearest(offset2)));

    // Offset sweep at the file's LSB, comparator offsets of both signs. With the
    // typed-in parameters 4 mV at a comparator is 7 uV at OTA1's input and 18 uV at
    // OTA2's, which also drives Co and the ADC load. The decision levels are a
    // quarter LSB (28 uV) apart, so each offset sits midway between two of them
    // once the comparator's share is taken off.
    for (int k = -127; k <= 127; k += 14) begin
      calibrate_and_check(at_level(k + 0.25) + input_referred(1, 4e-3),
                          at_level(-k - 0.75) + input_referred(2, -4e-3), 4e-3, -4e-3, 0);
      calibrate_and_check(at_level(k - 0.75) + input_referred(1, -4e-3),
                          at_level(k + 0.25) + input_referred(2, 4e-3), -4e-3, 4e-3, 0);
    end

    // LMS rounding near the middle of a half-LSB step, both sides
    calibrate_and_check(at_level(40.4), at_level(40.6), 0.0, 0.0, 0);
    calibrate_and_check(at_level(-40.6), at_level(-40.4), 0.0, 0.0, 0);
    calibrate_and_check(at_level(0.2), at_level(-0.2), 0.0, 0.0, 0);
    calibrate_and_check(at_level(0.7), at_level(-0.7), 0.0, 0.0, 0);

    // Residual after calibration, just beside every level and every LMS threshold
    // over four LSBs each way
    for (int k = -8; k <= 8; k++) begin
      check_residual(k - 0.05);
      check_residual(k + 0.05);
      if (k < 8) begin
        check_residual(k + 0.45);
        check_residual(k + 0.55);
      end
    end

    // Saturation at full scale: no wrap past 127 half LSBs, with every step 91 uV
    model.lsb = 91e-6;
    model.full_scale = 63 * 91e-6;
    calibrate_and_check(6.5e-3, -6.5e-3, 0.0, 0.0, 0);
    if (code1 !== 8'b11111111 || code2 !== 8'b01111111) fail("codes at +-6.5 mV, LSB 91 uV");
    calibrate_and_check(-6.5e-3, 6.5e-3, 4e-3, -4e-3, 0);
    if (code1 !== 8'b01111111 || code2 !== 8'b11111111) fail("codes at -+6.5 mV, LSB 91 uV");
    calibrate_and_check(at_level(126.6), at_level(-127.4), 0.0, 0.0, 0);
    calibrate_and_check(at_level(127.7), at_level(-126.3), 0.0, 0.0, 0);
    model.lsb = file_lsb;
    model.full_scale = file_full_scale;

    // Noise on, with run.sh's fixed seed: within one half-LSB code of the nearest
    model.noise_on = 1'b1;
    for (int k = -120; k <= 120; k += 48)
      calibrate_and_check(at_level(k + 0.25), at_level(-k / 2 - 0.75), 2e-3, -2e-3, 1);
    model.noise_on = 1'b0;

    // done falls at a second request, and a request in calibration is ignored
    set_offsets(2.2e-3, -3.3e-3);
    request_pulse(2);
    wait_rises(1);
    #1 if (done !== 1'b0) fail("done still high after a second request was accepted");
    wait_rises(37);
    request_pulse(2);
    request_edge = request_edge - 40;
    wait_done(cycles);
    if (cycles != CAL_CYCLES) fail($sformatf("done after %0d cycles with a request in calibration", cycles));
    wait_rises(200);
    if (done !== 1'b1 || cal !== 1'b0) fail("a request in calibration started another one");

    // A request held high starts one calibration only
    at_fall();
    cal_req = 1'b1;
    request_edge = edge_count + 1;
    wait_rises(4);
    wait_done(cycles);
    if (cycles != CAL_CYCLES) fail($sformatf("done after %0d cycles with the request held", cycles));
    wait_rises(100);
    if (done !== 1'b1 || cal !== 1'b0) fail("a request held high started another calibration");
    at_fall();
    cal_req = 1'b0;

    // rng follows range_sel through two synchronising flops and its own
    at_fall();
    range_sel = 1'b0;
    wait_rises(2);
    #1 if (rng !== 1'b1) fail("rng follows range_sel too early");
    wait_rises(1);
    #1 if (rng !== 1'b0) fail("rng does not follow range_sel");
    request_pulse(2);
    wait_rises(2);
    #1 if (rng !== 1'b1) fail("rng not forced to 1 in calibration");
    wait_done(cycles);
    wait_rises(1);
    #1 if (rng !== 1'b0) fail("rng not back to range_sel after calibration");
    at_fall();
    range_sel = 1'b1;
    wait_rises(3);
    #1 if (rng !== 1'b1) fail("rng does not follow range_sel back to 1");

    // Reset in the middle of a calibration clears the codes
    set_offsets(4.4e-3, 4.4e-3);
    request_pulse(2);
    wait_rises(50);
    at_fall();
    rst_n = 1'b0;
    #1 check_reset_state("reset in calibration");
    wait_rises(3);
    at_fall();
    rst_n = 1'b1;
    wait_rises(60);
    if (done !== 1'b0 || cal !== 1'b0 || code1 !== 8'd0) fail("state after a reset in calibration");

    // Comparator stuck: codes saturate, no hang
    drive_comparators = 1'b0;
    cmp1_force = 1'b1;
    cmp2_force = 1'b0;
    request_pulse(2);
    wait_done(cycles);
    if (cycles != CAL_CYCLES || code1 !== 8'b11111111 || code2 !== 8'b01111111)
      fail("calibration with stuck comparators");
    drive_comparators = 1'b1;

    // NVM load. A traced calibration gives the output short that ends a frame.
    model.cmp_offset[1] = 0.0;
    model.cmp_offset[2] = 0.0;
    calibrate_and_check(at_level(23.25), at_level(-47.75), 0.0, 0.0, 0);
    tracing = 1'b0;
    rise = done_rise();
    calibration_orst = rise < 0 ? -1 : orst_run(rise);
    if (calibration_orst < 1 || trace_orst[rise + 1] !== 1'b0)
      fail("no output short ending the traced calibration");

    // Good words, codes at both ends of the scale and both signs, the same word twice
    load_and_check(8'b10010101, 8'b01101010);
    load_and_check(8'b11111111, 8'b01111111);
    load_and_check(8'b00000000, 8'b10000000);
    load_and_check(8'b01111111, 8'b11111111);
    load_and_check(8'b01111111, 8'b11111111);

    // rng is 1 through the frame, then follows range_sel again
    at_fall();
    range_sel = 1'b0;
    wait_rises(4);
    load_and_check(8'b00101100, 8'b10011001);
    if (rng !== 1'b0) fail("rng not back to range_sel after a load");
    at_fall();
    range_sel = 1'b1;
    wait_rises(4);

    // The model left with a calibration's own codes, loaded back, keeps its residual
    load_back(-126.6);
    load_back(-40.3);
    load_back(-3.7);
    load_back(0.2);
    load_back(5.55);
    load_back(62.45);
    load_back(127.3);

    // Words that fail a check: both blank words, then each bit flipped in turn
    set_offsets(at_level(33.25), at_level(-71.75));
    load_and_check(8'b10010101, 8'b01101010);
    bad_load_and_check(18'h00000, "blank word of zeros");
    load_and_check(8'b10010101, 8'b01101010);
    bad_load_and_check(18'h3ffff, "blank word of ones");
    for (int bit_index = 0; bit_index < 18; bit_index++) begin
      load_and_check(8'b10010101, 8'b01101010);
      bad_load_and_check(word_for(8'b10010101, 8'b01101010) ^ (18'd1 << bit_index),
                         $sformatf("word with bit %0d flipped", bit_index));
    end

    // load_error survives a calibration and is cleared by a good load
    calibrate_and_check(at_level(-9.25), at_level(17.75), 0.0, 0.0, 0);
    if (load_error !== 1'b1) fail("load_error cleared by a calibration");
    load_and_check(8'b10010101, 8'b01101010);

    // A load during a calibration is ignored: a blank word halfway, a good one
    // whose edge is seen in the calibration's last cycle
    set_offsets(at_level(-12.25), at_level(88.75));
    nvm_word = 18'h00000;
    request_pulse(2);
    wait_rises(40);
    at_fall();
    load_req = 1'b1;
    wait_rises(2);
    at_fall();
    load_req = 1'b0;
    wait_done(cycles);
    if (cycles != CAL_CYCLES) fail($sformatf("done after %0d cycles with a load in calibration", cycles));
    if (cancels(code1) != nearest(offset1) || cancels(code2) != nearest(offset2) || load_error !== 1'b0)
      fail("a blank word loaded in calibration moved the codes or load_error");
    check_quiet("after a load requested in calibration");

    nvm_word = word_for(8'b00110011, 8'b11001100);
    request_pulse(2);
    while (edge_count < request_edge + CAL_CYCLES - SYNC_CYCLES - 1) @(posedge clk);
    at_fall();
    load_req = 1'b1;
    wait_done(cycles);
    at_fall();
    at_fall();
    load_req = 1'b0;
    if (cycles != CAL_CYCLES) fail($sformatf("done after %0d cycles with a load at its end", cycles));
    if (cancels(code1) != nearest(offset1) || cancels(code2) != nearest(offset2))
      fail("a load seen in the calibration's last cycle moved the codes");
    check_quiet("after a load seen in the calibration's last cycle");

    // A calibration request during a load is ignored, its edge seen in either cycle of the frame
    for (int lag = 1; lag <= 2; lag++) begin
      at_fall();
      nvm_word = word_for(8'b11100001, 8'b00011110 + 8'(lag));
      at_fall();
      load_req = 1'b1;
      request_edge = edge_count + 1;
      start_trace();
      repeat (lag) @(negedge clk);
      #1 cal_req = 1'b1;
      wait_rises(3);
      at_fall();
      load_req = 1'b0;
      cal_req = 1'b0;
      wait_done(cycles);
      if (cycles > SYNC_CYCLES + LOAD_DONE_CYCLES)
        fail($sformatf("load with a calibration request %0d cycles later: done after %0d cycles", lag, cycles));
      if (code1 !== 8'b11100001 || code2 !== 8'b00011110 + 8'(lag))
        fail($sformatf("load with a calibration request %0d cycles later: codes %b %b", lag, code1, code2));
      check_quiet("after a calibration request in a load");
    end

    // Both requests in the same idle cycle: the calibration is served, the load
    // ignored, with a good word and a blank one
    for (int blank = 0; blank <= 1; blank++) begin
      set_offsets(at_level(51.25 - 20 * blank), at_level(-4.75 + 9 * blank));
      strobe_count = 0;
      at_fall();
      nvm_word = blank ? 18'h3ffff : word_for(8'b11100001, 8'b00011110);
      at_fall();
      cal_req = 1'b1;
      load_req = 1'b1;
      request_edge = edge_count + 1;
      wait_rises(3);
      at_fall();
      cal_req = 1'b0;
      load_req = 1'b0;
      wait_done(cycles);
      if (cycles != CAL_CYCLES || strobe_count != DECISIONS)
        fail($sformatf("both requests at once: done after %0d cycles and %0d strobes", cycles, strobe_count));
      if (cancels(code1) != nearest(offset1) || cancels(code2) != nearest(offset2))
        fail("both requests at once: codes not the calibration's");
      if (load_error !== 1'b0) fail("both requests at once: load_error set");
      check_quiet("after both requests at once");
    end

    // Loads requested at reset release and in the hold, served when it ends
    load_after_hold(8'b10110110, 8'b01001001, 0);
    load_after_hold(8'b00000111, 8'b11111000, 10);

    // A bad word at reset release: a calibration when the hold ends
    set_offsets(at_level(-64.25), at_level(6.75));
    at_fall();
    rst_n = 1'b0;
    wait_rises(3);
    nvm_word = 18'h00000;
    at_fall();
    rst_n = 1'b1;
    load_req = 1'b1;
    request_edge = edge_count + 1;
    wait_rises(5);
    at_fall();
    load_req = 1'b0;
    wait_done(cycles);
    if (cycles != RESET_CAL_CYCLES)
      fail($sformatf("done %0d cycles after a bad word at reset, expected %0d", cycles, RESET_CAL_CYCLES));
    if (load_error !== 1'b1 || cancels(code1) != nearest(offset1) || cancels(code2) != nearest(offset2))
      fail("a bad word at reset release did not calibrate and set load_error");

    // Both requested in the hold: the calibration is served
    set_offsets(at_level(14.25), at_level(-29.75));
    at_fall();
    rst_n = 1'b0;
    wait_rises(3);
    nvm_word = word_for(8'b11100001, 8'b00011110);
    at_fall();
    rst_n = 1'b1;
    cal_req = 1'b1;
    request_edge = edge_count + 1;
    wait_rises(10);
    at_fall();
    load_req = 1'b1;
    wait_rises(3);
    at_fall();
    cal_req = 1'b0;
    load_req = 1'b0;
    wait_done(cycles);
    if (cycles != RESET_CAL_CYCLES)
      fail($sformatf("done %0d cycles after both requests in the hold, expected %0d", cycles, RESET_CAL_CYCLES));
    if (load_error !== 1'b0 || cancels(code1) != nearest(offset1) || cancels(code2) != nearest(offset2))
      fail("both requests in the hold: codes not the calibration's");
    check_quiet("after both requests in the hold");

    // Reset in a load frame, before and after the write, and in the calibration
    // after a bad word: the reset state, load_error cleared
    set_offsets(at_level(33.25), at_level(-71.75));
    for (int when = 0; when < 3; when++) begin
      bad_load_and_check(18'h3ffff, "blank word of ones before a reset");
      load_pulse(when < 2 ? word_for(8'b10010101, 8'b01101010) : 18'h00000);
      if (cal !== 1'b1 || code1 === 8'b10010101) fail("load before a reset: not in the frame before the write");
      if (when == 1) begin
        @(posedge clk);
        #1 if (code1 !== 8'b10010101) fail("load before a reset: codes not written");
      end else if (when == 2) begin
        wait_rises(30);
      end
      #1 rst_n = 1'b0;
      #1 check_reset_state($sformatf("reset %0d in a load", when));
      tracing = 1'b0;
      wait_rises(3);
      at_fall();
      rst_n = 1'b1;
      wait_rises(HOLD_END_CYCLES + 4);
      if (done !== 1'b0 || cal !== 1'b0 || code1 !== 8'd0 || code2 !== 8'd0 || load_error !== 1'b0)
        fail($sformatf("state after reset %0d in a load", when));
      request_pulse(2);
      wait_done(cycles);
    end

    wait_rises(10);
    $display("bench_failures = %0d", failures);
    $finish;
  end

  // Whole-run guard
  initial begin
    #(PERIOD_NS * 40000);
    fail("testbench did not finish");
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
