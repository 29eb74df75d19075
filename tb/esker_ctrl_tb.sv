`timescale 1ns/1ps

module esker_ctrl_tb #(
  parameter PARAMS = "logic.params",
  parameter CASES  = "ideal"  // "step" with logic_step.params
);

  localparam real STEP = 2.0e-3;
  localparam real TCLK = 62.5;

  real  ainp = 0.5, ainn = 0.5, vref = 1.0, avdd = 1.2;
  logic clk = 1'b0, rst_n = 1'bx;
  logic bg_en = 1'b0, trim_ld = 1'b0;
  logic [4:0] trim_in = 5'd0;
  logic [9:0] dout;
  logic dvalid, cal_done;
  logic [4:0] trim;

  esker_adc_rnm #(.PARAMS(PARAMS)) dut (
    .ainp, .ainn, .vref, .avdd, .clk, .rst_n, .bg_en, .trim_ld, .trim_in,
    .dout, .dvalid, .trim, .cal_done
  );

  integer failures = 0;

  function automatic void check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      failures = failures + 1;
      if (failures <= 100)
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endfunction

  // clock, stopped low while running is 0
  logic running = 1'b1;

  initial
    forever begin
      #(TCLK / 2);
      if (running || clk)
        clk = !clk;
    end

  // signed trim level and the banks that it switches
  function automatic integer level_of(input logic [4:0] code);
    level_of = code[3:0];
    if (!code[4])
      level_of = -level_of;
  endfunction

  // A half unit, when asked for, is the inactive bank's: bank p's for a level above zero.
  function automatic logic [31:0] banks(input integer level, input logic half);
    logic [15:0] on_p, on_n;
    on_p = '0;
    on_n = '0;
    for (int k = 1; k < 16; k++) begin
      on_n[k] = level >= k;
      on_p[k] = -level >= k;
    end
    on_p[0] = half && level > 0;
    on_n[0] = half && level < 0;
    banks = {on_p, on_n};
  endfunction

  // code of a background test: the next code away from zero, then the live code (-1 at zero)
  function automatic integer test_level(input integer level, input logic second);
    if (!second)
      test_level = level >= 0 ? (level < 15 ? level + 1 : 15) : (level > -15 ? level - 1 : -15);
    else
      test_level = level == 0 ? -1 : level;
  endfunction

  // rising edges after reset release
  // Cycle cN of calibration starts at edge N+1 and frame f0 at edge 29. The latch must be enabled
  // exactly for the decisions that the controller uses: the votes of the search (c8..c10, then
  // three of every four cycles to c26) unless a code is loaded, the trials at f5..f14, and f15
  // when BG_EN was high at the falling edge in f14.
  integer edges = 0;
  integer cal_edge = 0;
  logic [63:0] flips = '0;
  logic loaded = 1'b0;

  function automatic integer frame_of(input integer edge_number);
    frame_of = edge_number <= 28 ? -1 : (edge_number - 29) % 16;
  endfunction

  // background reference
  // It follows the loop from the decisions that the controller takes, and so predicts every
  // test code and every step of the live code.
  logic   slot = 1'b0;
  logic   second = 1'b0;
  logic   first_up = 1'b0, first_down = 1'b0;
  integer count = 0;
  integer expected_level = 0;
  integer slots = 0;
  integer votes = 0;
  integer changes = 0;
  integer change_slot = 0;
  realtime capture_time = -1.0;

  function automatic logic used(input integer edge_number);
    integer cycle, frame;
    if (edge_number <= 28) begin
      cycle = edge_number - 1;
      used = !loaded && cycle >= 8 && cycle <= 26 && (cycle - 8) % 4 != 3;
    end else begin
      frame = frame_of(edge_number);
      used = (frame >= 5 && frame <= 14) || (frame == 15 && slot);
    end
  endfunction

  // outputs over the phase of position edge_number that ends at this edge
  task automatic check_phase(input integer edge_number, input logic low);
    integer frame, level;
    logic smpt, test;
    logic [31:0] expected;
    string where;
    frame = frame_of(edge_number);
    where = $sformatf("%0s phase after edge %0d", low ? "low" : "high", edge_number);
    test = slot && ((frame == 14 && low) || (frame == 15 && !low));
    smpt = frame < 4 || (slot && (frame == 15 || (frame == 14 && low)));
    check(dut.smpt === smpt, $sformatf("SMPT %b in the %s", dut.smpt, where));
    check(dvalid === (frame == 15), $sformatf("DVALID %b in the %s", dvalid, where));

    if (loaded && edge_number >= 3 && edge_number <= 27)
      check(trim === trim_in, $sformatf("TRIM %b in the %s, loaded %b", trim, where, trim_in));

    if (edge_number >= 28 || (loaded && edge_number >= 3)) begin
      level = level_of(trim);
      expected = test ? banks(test_level(level, second), 1'b1) : banks(level, 1'b0);
      check({dut.trim_p, dut.trim_n} === expected,
            $sformatf("banks p %b n %b in the %s, expected p %b n %b", dut.trim_p, dut.trim_n,
                      where, expected[31:16], expected[15:0]));
    end
  endtask

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      if (edges >= 1)
        check_phase(edges, 1'b1);
      edges = edges + 1;
      check(dut.cmp_en === used(edges), $sformatf("latch enable %b at edge %0d", dut.cmp_en, edges));
      if (edges == 28)
        expected_level = level_of(trim);
      if (edges > 28 && level_of(trim) != expected_level) begin
        check(1'b0, $sformatf("TRIM %b at edge %0d, expected level %0d", trim, edges, expected_level));
        expected_level = level_of(trim);
      end
    end

  always @(posedge cal_done)
    cal_edge = edges;

  always @(negedge clk)
    if (rst_n === 1'b1 && edges < 63 && flips[edges + 1])
      dut.flip_next = 1'b1;

  // tests and votes at the falling edges in f14 and f15
  logic up, down;

  always @(negedge clk)
    if (rst_n === 1'b1 && edges >= 1) begin
      check_phase(edges, 1'b0);
      if (frame_of(edges) == 14) begin
        slot = bg_en;
        if (!bg_en) begin
          second = 1'b0;
          count = 0;
        end
      end else if (frame_of(edges) == 15 && slot) begin
        slots = slots + 1;
        capture_time = $realtime;
        if (!second) begin
          first_up = expected_level >= 0 && dut.cmp;
          first_down = expected_level < 0 && !dut.cmp;
          second = 1'b1;
        end else begin
          up = first_up || (expected_level < 0 && dut.cmp);
          down = first_down || (expected_level >= 0 && !dut.cmp);
          second = 1'b0;
          if (up == down)
            count = 0;
          else begin
            votes = votes + 1;
            if (up && count < 0 || down && count > 0)
              count = 0;
            else if (up && count == 7) begin
              count = 0;
              if (expected_level < 15)
                expected_level = expected_level + 1;
            end else if (down && count == -7) begin
              count = 0;
              if (expected_level > -15)
                expected_level = expected_level - 1;
            end else
              count = count + (up ? 1 : -1);
          end
        end
      end
    end

  // the live code moves only at a capture, one step at a time
  integer last_level = 0;

  always @(trim) begin
    if (rst_n === 1'b1 && cal_done === 1'b1) begin
      changes = changes + 1;
      change_slot = slots;
      check($realtime == capture_time && clk === 1'b0,
            $sformatf("TRIM moved to %b outside the falling edge in f15 of a test", trim));
      check(level_of(trim) - last_level == 1 || last_level - level_of(trim) == 1,
            $sformatf("TRIM moved from level %0d to %b", last_level, trim));
    end
    last_level = level_of(trim);
  end

  // DOUT loads only at the rising edge of f15
  always @(dout)
    if (rst_n === 1'b1)
      check(clk === 1'b1 && frame_of(edges) == 15, $sformatf("DOUT moved after edge %0d", edges));

  // trip point left by the search, with the half unit off
  function automatic real residual();
    residual = dut.trip(dut.trim_p, dut.trim_n) + dut.offset_v + dut.offset_shift;
  endfunction

  // trip point of the live code with both half units off, whatever the loop is testing
  function automatic real live_residual();
    logic [31:0] on;
    on = banks(level_of(trim), 1'b0);
    live_residual = dut.trip(on[31:16], on[15:0]) + dut.offset_v + dut.offset_shift;
  endfunction

  function automatic real larger(input real a, input real b);
    larger = a > b ? a : b;
  endfunction

  // max(h, s - h) for the step away from zero at a level, the larger of both steps at zero
  function automatic real bound(input integer level);
    integer magnitude;
    real half_p, half_n, step_up, step_down;
    magnitude = level < 0 ? -level : level;
    half_p = dut.trip_n[magnitude] - dut.trip_nh[magnitude];
    half_n = dut.trip_ph[magnitude] - dut.trip_p[magnitude];
    step_up = magnitude < 15 ? dut.trip_n[magnitude + 1] - dut.trip_n[magnitude] : 0.0;
    step_down = magnitude < 15 ? dut.trip_p[magnitude] - dut.trip_p[magnitude + 1] : 0.0;
    if (level > 0)
      bound = larger(half_p, step_up - half_p);
    else if (level < 0)
      bound = larger(half_n, step_down - half_n);
    else
      bound = larger(larger(half_p, step_up - half_p), larger(half_n, step_down - half_n));
  endfunction

  // power-up trim at an offset; the clock stops for hold ns after edge stop_edge when hold > 0
  task automatic calibrate(input real offset, input logic [63:0] flip_edges, input integer stop_edge,
                           input real hold);
    rst_n = 1'b0;
    dut.offset_shift = offset;
    flips = flip_edges;
    repeat (3) @(negedge clk);
    edges = 0;
    cal_edge = 0;
    slot = 1'b0;
    second = 1'b0;
    count = 0;
    loaded = trim_ld;
    #10 rst_n = 1'b1;
    if (hold > 0.0) begin
      wait (edges == stop_edge);
      @(negedge clk);
      running = 1'b0;
      #(hold);
      running = 1'b1;
    end
    wait (cal_done === 1'b1);
    @(negedge clk);
    check(cal_edge == 28, $sformatf("CAL_DONE after edge %0d, not 28", cal_edge));
  endtask

  task automatic expect_trim(input logic [4:0] expected, input string what);
    check(trim === expected, $sformatf("%s: trim %b, expected %b", what, trim, expected));
  endtask

  // code of a conversion started after the input is set; the first DVALID may hold a sample
  // taken before it
  task automatic expect_code(input real differential, input integer expected);
    ainp = 0.5 + differential / 2;
    ainn = 0.5 - differential / 2;
    @(posedge dvalid);
    @(posedge dvalid);
    #1 check(dout === expected, $sformatf("input %f V: code %0d, expected %0d", differential, dout, expected));
  endtask

  // 10 ns into a phase of a frame, never at an edge
  task automatic wait_position(input integer frame, input logic low);
    do begin
      @(posedge clk);
      #1;
    end while (frame_of(edges) != frame);
    if (low)
      @(negedge clk);
    #10;
  endtask

  task automatic wait_frames(input integer frames);
    repeat (frames)
      wait_position(0, 1'b0);
  endtask

  // the live code after the loop has settled
  task automatic expect_settled(input integer level, input string what);
    check(level_of(trim) == level, $sformatf("%s: trim %b, expected level %0d", what, trim, level));
    check(live_residual() <= bound(level_of(trim)) + 1e-9 && live_residual() >= -bound(level_of(trim)) - 1e-9,
          $sformatf("%s: residual %f mV at level %0d, bound %f mV", what, live_residual() * 1e3,
                    level_of(trim), bound(level_of(trim)) * 1e3));
  endtask

  integer magnitude;
  real offset;
  real worst;
  logic [63:0] first_votes, middle_votes, last_votes;
  integer start, previous, level, target, frames, held_changes;
  real drift[0:12];
  integer drift_level[0:12];
  logic [4:0] stored_codes[0:3];

  initial begin
    #1;

    // helpers against known answers
    check(level_of(5'b10011) == 3 && level_of(5'b00011) == -3 && level_of(5'b10000) == 0
          && level_of(5'b00000) == 0, "level_of");
    check(banks(2, 1'b1) == {16'h0001, 16'h0006} && banks(-3, 1'b1) == {16'h000e, 16'h0001}
          && banks(-3, 1'b0) == {16'h000e, 16'h0000} && banks(0, 1'b1) == 32'd0, "banks");
    check(test_level(0, 1'b0) == 1 && test_level(0, 1'b1) == -1 && test_level(5, 1'b0) == 6
          && test_level(5, 1'b1) == 5 && test_level(-5, 1'b0) == -6 && test_level(-5, 1'b1) == -5
          && test_level(15, 1'b0) == 15 && test_level(-15, 1'b0) == -15, "test_level");
    check(larger(1.0, 2.0) == 2.0 && larger(2.0, 1.0) == 2.0 && larger(-1.0, -2.0) == -1.0, "larger");
    if (CASES == "step")
      check(bound(2) > 2.0246e-3 && bound(2) < 2.0247e-3 && bound(-2) > 2.0246e-3
            && bound(-2) < 2.0247e-3 && bound(1) > 1.0353e-3 && bound(1) < 1.0354e-3,
            $sformatf("bound %e %e %e", bound(2), bound(-2), bound(1)));
    else
      check(bound(0) > 0.9999e-3 && bound(0) < 1.0001e-3 && bound(3) > 0.9999e-3
            && bound(3) < 1.0001e-3 && bound(-3) > 0.9999e-3 && bound(-3) < 1.0001e-3,
            $sformatf("bound %e %e %e", bound(0), bound(3), bound(-3)));

    if (CASES == "ideal") begin
      // rounding search, offsets at k+0.4 and k+0.6 steps of both signs
      for (int k = 0; k < 15; k++)
        for (int fraction = 0; fraction < 2; fraction++)
          for (int sign = 0; sign < 2; sign++) begin
            offset = (sign ? -1.0 : 1.0) * (k + (fraction ? 0.6 : 0.4)) * STEP;
            magnitude = k + fraction;
            calibrate(offset, '0, 0, 0.0);
            expect_trim({sign[0], magnitude[3:0]}, $sformatf("offset %f mV", offset * 1e3));
            check(residual() <= STEP / 2 + 1e-9 && residual() >= -STEP / 2 - 1e-9,
                  $sformatf("offset %f mV leaves %f mV", offset * 1e3, residual() * 1e3));
          end

      // beyond the range, full code and conversions still running
      calibrate(40e-3, '0, 0, 0.0);
      expect_trim(5'b01111, "offset 40 mV");
      calibrate(-40e-3, '0, 0, 0.0);
      expect_trim(5'b11111, "offset -40 mV");
      repeat (3) @(posedge dvalid);
      check(cal_done === 1'b1, "conversions after a search at full code");

      // one vote of every majority flipped, the first or the last
      first_votes = '0;
      middle_votes = '0;
      last_votes = '0;
      for (int group = 0; group < 5; group++) begin
        first_votes[9 + 4 * group] = 1'b1;
        middle_votes[10 + 4 * group] = 1'b1;
        last_votes[11 + 4 * group] = 1'b1;
      end
      for (int sign = 0; sign < 2; sign++) begin
        offset = sign ? -1.0 : 1.0;
        calibrate(offset * 4.8e-3, first_votes, 0, 0.0);
        expect_trim({sign[0], 4'd2}, $sformatf("offset %f mV, first votes flipped", offset * 4.8));
        calibrate(offset * 10.8e-3, middle_votes, 0, 0.0);
        expect_trim({sign[0], 4'd5}, $sformatf("offset %f mV, middle votes flipped", offset * 10.8));
        calibrate(offset * 13.2e-3, last_votes, 0, 0.0);
        expect_trim({sign[0], 4'd7}, $sformatf("offset %f mV, last votes flipped", offset * 13.2));
      end

      // clock held low for 3 us in the middle of the search
      calibrate(7.4e-3, '0, 16, 3000.0);
      expect_trim(5'b00100, "offset 7.4 mV, clock held");

      // codes at and beyond full scale, and inside
      calibrate(0.3e-3, '0, 0, 0.0);
      expect_code(1.0, 1023);
      expect_code(1.2, 1023);
      expect_code(-1.0, 0);
      expect_code(-1.2, 0);
      for (int code = 1; code < 1023; code = code + 173)
        expect_code((code + 0.5) * 2.0 / 1024 - 1.0, code);
      expect_code((512 + 0.5) * 2.0 / 1024 - 1.0, 512);
      expect_code((511 + 0.5) * 2.0 / 1024 - 1.0, 511);

      // offset drifting up across three steps and back, 48 frames a step (design review R18)
      // The way back ends at -0.1 mV with code +1 still live, 1.9 mV off, which a loop that
      // undoes a step only once the old code is wrong-signed leaves in place.
      drift = '{-1.3e-3, -3.4e-3, -5.6e-3, -4.7e-3, -2.9e-3, -0.1e-3,
                 1.3e-3, 3.4e-3, 5.6e-3, 4.7e-3, 2.9e-3, 0.1e-3, 0.3e-3};
      drift_level = '{1, 2, 3, 2, 1, 0, -1, -2, -3, -2, -1, 0, 0};
      calibrate(0.3e-3, '0, 0, 0.0);
      expect_trim(5'b00000, "offset 0.3 mV");
      bg_en = 1'b1;
      level = 0;
      worst = 0.0;
      start = changes;
      for (int i = 0; i < 13; i++) begin
        dut.offset_shift = drift[i];
        previous = changes;
        wait_frames(24);
        check(changes - previous == (drift_level[i] > level ? drift_level[i] - level : level - drift_level[i]),
              $sformatf("offset %f mV: %0d code changes in 24 frames", drift[i] * 1e3, changes - previous));
        previous = changes;
        wait_frames(24);
        check(changes == previous, $sformatf("offset %f mV: %0d code changes after settling",
                                           drift[i] * 1e3, changes - previous));
        expect_settled(drift_level[i], $sformatf("offset %f mV", drift[i] * 1e3));
        worst = larger(worst, larger(live_residual(), -live_residual()));
        level = drift_level[i];
      end
      bg_en = 1'b0;
      $display("drift_code_changes = %0d", changes - start);
      $display("drift_residual_mv = %.3f", worst * 1e3);

      // comparator noise of 0.2 mV rms with the trip point 0.3 mV inside the hold region
      calibrate(-3.3e-3, '0, 0, 0.0);
      expect_trim(5'b10010, "offset -3.3 mV");
      dut.noise_v = 0.2e-3;
      bg_en = 1'b1;
      start = changes;
      previous = votes;
      wait_frames(2000);
      $display("noise_code_changes = %0d", changes - start);
      $display("noise_votes = %0d", votes - previous);
      check(changes == start, $sformatf("%0d code changes from inside the hold region under noise",
                                        changes - start));
      check(votes > previous, "no vote in 1000 pairs 0.3 mV from the edge of the hold region under noise");
      expect_settled(2, "noise, 0.3 mV inside the hold region");

      // and 0.5 mV outside it
      dut.offset_shift = -2.5e-3;
      frames = 0;
      while (changes == start && frames < 48) begin
        wait_frames(1);
        frames = frames + 1;
      end
      $display("noise_step_frames = %0d", frames);
      check(changes == start + 1 && level_of(trim) == 1,
            $sformatf("noise, 0.5 mV outside the hold region: trim %b after %0d frames", trim, frames));
      dut.noise_v = 0.0;
      bg_en = 1'b0;

      // full code kept against an offset beyond the range, from a stored code two steps short
      start = changes;
      trim_ld = 1'b1;
      trim_in = 5'b11101;
      calibrate(-40e-3, '0, 0, 0.0);
      trim_ld = 1'b0;
      bg_en = 1'b1;
      wait_frames(400);
      expect_trim(5'b11111, "offset -40 mV, 400 frames from level 13");
      bg_en = 1'b0;
      trim_ld = 1'b1;
      trim_in = 5'b01101;
      calibrate(40e-3, '0, 0, 0.0);
      trim_ld = 1'b0;
      bg_en = 1'b1;
      wait_frames(400);
      expect_trim(5'b01111, "offset 40 mV, 400 frames from level -13");
      bg_en = 1'b0;
      $display("saturation_code_changes = %0d", changes - start);
      check(changes - start == 4, $sformatf("%0d code changes at saturation, expected 4", changes - start));

      // BG_EN low at one f14 sample, after 13 tests: the counter and the pair start again
      calibrate(0.3e-3, '0, 0, 0.0);
      dut.offset_shift = -1.5e-3;
      wait_position(7, 1'b0);
      bg_en = 1'b1;
      start = slots;
      wait (slots == start + 13);
      wait_position(14, 1'b0);
      bg_en = 1'b0;
      @(negedge clk);
      #10 bg_en = 1'b1;
      start = slots;
      previous = changes;
      wait_frames(24);
      check(changes == previous + 1 && change_slot - start == 16,
            $sformatf("%0d code changes, after %0d tests from BG_EN raised again, expected one after 16",
                      changes - previous, change_slot - start));

      // BG_EN dropped at each half-cycle of the frame and raised five half-cycles later
      start = changes;
      for (int position = 0; position < 32; position++) begin
        target = level_of(trim) == 0 ? 1 : 0;
        dut.offset_shift = target ? -1.5e-3 : 0.3e-3;
        previous = changes;
        wait_position(position / 2, position % 2);
        bg_en = 1'b0;
        wait_position(((position + 5) % 32) / 2, (position + 5) % 2);
        bg_en = 1'b1;
        wait_frames(24);
        check(changes == previous + 1 && level_of(trim) == target,
              $sformatf("BG_EN low from half-cycle %0d: %0d code changes, trim %b", position,
                        changes - previous, trim));
      end
      bg_en = 1'b0;
      $display("toggle_code_changes = %0d", changes - start);

      // stored codes: full code of both signs and both forms of zero, at an offset where the
      // search would end at 00100
      stored_codes = '{5'b11111, 5'b01111, 5'b00000, 5'b10000};
      for (int i = 0; i < 4; i++) begin
        trim_ld = 1'b1;
        trim_in = stored_codes[i];
        calibrate(7.4e-3, '0, 0, 0.0);
        expect_trim(stored_codes[i], "stored code");
        trim_ld = 1'b0;
        trim_in = 5'b01010;
        expect_code(1.2, 1023);
        expect_code(-1.2, 0);
        expect_trim(stored_codes[i], "stored code after TRIM_LD and TRIM_IN changed");
      end

      // TRIM_IN is ignored without TRIM_LD
      trim_in = 5'b11010;
      calibrate(7.4e-3, '0, 0, 0.0);
      expect_trim(5'b00100, "offset 7.4 mV, TRIM_IN without TRIM_LD");
      trim_in = 5'd0;

      // conversions with a test in every frame, BG_EN high from before reset release
      bg_en = 1'b1;
      calibrate(0.3e-3, '0, 0, 0.0);
      expect_trim(5'b00000, "offset 0.3 mV, BG_EN high in calibration");
      expect_code(1.0, 1023);
      expect_code(-1.0, 0);
      for (int code = 1; code < 1023; code = code + 173)
        expect_code((code + 0.5) * 2.0 / 1024 - 1.0, code);
      expect_code((512 + 0.5) * 2.0 / 1024 - 1.0, 512);
      expect_code((511 + 0.5) * 2.0 / 1024 - 1.0, 511);
      expect_trim(5'b00000, "offset 0.3 mV, after conversions with the loop on");
      bg_en = 1'b0;
    end else if (CASES == "step") begin
      // a sample with a 3.06 mV step from code 2 to 3: the trip point near each end of the hold
      // region of code 2 of either sign, 2000 frames without a change once settled
      worst = 0.0;
      held_changes = 0;
      for (int sign = 0; sign < 2; sign++)
        for (int end_point = 0; end_point < 2; end_point++) begin
          offset = (sign ? 1.0 : -1.0) * (end_point ? 3.2e-3 : 5.8e-3);
          calibrate(offset, '0, 0, 0.0);
          bg_en = 1'b1;
          wait_frames(64);
          expect_settled(sign ? -2 : 2, $sformatf("offset %f mV, settled", offset * 1e3));
          previous = changes;
          wait_frames(2000);
          held_changes = held_changes + changes - previous;
          check(changes == previous, $sformatf("offset %f mV: %0d code changes in 2000 frames",
                                             offset * 1e3, changes - previous));
          worst = larger(worst, larger(live_residual(), -live_residual()));
          expect_settled(sign ? -2 : 2, $sformatf("offset %f mV, 2000 frames on", offset * 1e3));
          bg_en = 1'b0;
        end
      $display("step_code_changes = %0d", held_changes);
      $display("step_residual_mv = %.3f", worst * 1e3);
    end else begin
      $fatal(1, "esker_ctrl_tb: no case set %s", CASES);
    end

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2.0e7;
    $fatal(1, "esker_ctrl_tb: the bench did not finish");
  end

endmodule
