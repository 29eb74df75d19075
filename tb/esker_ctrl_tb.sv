`timescale 1ns/1ps

module esker_ctrl_tb #(
  parameter PARAMS = "logic.params"
);

  localparam real STEP = 2.0e-3;
  localparam real TCLK = 62.5;

  real  ainp = 0.5, ainn = 0.5, vref = 1.0, avdd = 1.2;
  logic clk = 1'b0, rst_n = 1'bx;
  logic [9:0] dout;
  logic dvalid, cal_done;
  logic [4:0] trim;

  esker_adc_rnm #(.PARAMS(PARAMS)) dut (
    .ainp, .ainn, .vref, .avdd, .clk, .rst_n, .bg_en(1'b0), .trim_ld(1'b0), .trim_in(5'd0),
    .dout, .dvalid, .trim, .cal_done
  );

  integer failures = 0;

  function automatic void check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      failures = failures + 1;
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

  // rising edges after reset release
  // The latch must be enabled exactly for the decisions that the controller uses: in
  // calibration the three votes of the sign and of each magnitude bit (c8..c10, then three of
  // every four cycles to c26, cycle cN starting at edge N+1), in conversion f5..f14 (frame f0
  // starting at edge 29).
  integer edges = 0;
  integer cal_edge = 0;
  logic [63:0] flips = '0;

  function automatic logic used(input integer edge_number);
    integer cycle, frame;
    if (edge_number <= 28) begin
      cycle = edge_number - 1;
      used = cycle >= 8 && cycle <= 26 && (cycle - 8) % 4 != 3;
    end else begin
      frame = (edge_number - 29) % 16;
      used = frame >= 5 && frame <= 14;
    end
  endfunction

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      edges = edges + 1;
      check(dut.cmp_en === used(edges), $sformatf("latch enable %b at edge %0d", dut.cmp_en, edges));
    end

  always @(posedge cal_done)
    cal_edge = edges;

  always @(negedge clk)
    if (rst_n === 1'b1 && edges < 63 && flips[edges + 1])
      dut.flip_next = 1'b1;

  // trip point left by the search, with the half unit off
  function automatic real residual();
    residual = dut.trip(dut.trim_p, dut.trim_n) + dut.offset_v + dut.offset_shift;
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

  integer magnitude;
  real offset;
  logic [63:0] first_votes, middle_votes, last_votes;

  initial begin
    #1;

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

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2.0e6;
    $fatal(1, "esker_ctrl_tb: the bench did not finish");
  end

endmodule
