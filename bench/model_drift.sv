`timescale 1ns/1ps

// slow sine on the model with the background loop on, while the offset drifts up and back
module esker_model_drift #(
  parameter PARAMS            = "model.params",
  parameter FRAMES            = "drift_frames.txt",
  parameter integer POINTS    = 20000,
  parameter integer CYCLES    = 3,
  parameter real    LEVEL_DBFS = -0.5,
  parameter real    DRIFT     = 4.0e-3,
  parameter real    VDD       = 1.2,
  parameter real    VREF      = 1.0,
  parameter integer SEED      = 1
);

  localparam real PI = 3.14159265358979;
  localparam real TCLK = 62.5;
  localparam real TRST = 1100.0;

  real  ainp, ainn, vref, avdd;
  logic clk = 1'b0, rst_n = 1'b0, bg_en = 1'b0;
  logic [9:0] dout;
  logic dvalid, cal_done;
  logic [4:0] trim;

  esker_adc_rnm #(.PARAMS(PARAMS), .SEED(SEED)) dut (
    .ainp, .ainn, .vref, .avdd, .clk, .rst_n, .bg_en, .trim_ld(1'b0), .trim_in(5'd0),
    .dout, .dvalid, .trim, .cal_done
  );

  // supplies, clock and reset as on the transistor benches
  initial begin
    vref = VREF;
    avdd = VDD;
  end

  initial begin
    #(TCLK / 2);
    forever #(TCLK / 2) clk = !clk;
  end

  initial begin
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #(TRST - 1) rst_n = 1'b1;
  end

  // background loop from the first frame on
  always @(posedge cal_done)
    #10 bg_en = 1'b1;

  // input
  // The sine moves by at most 45 uV (0.02 LSB) in 50 ns, so it is updated at that rate.
  real amplitude, frequency;

  initial begin
    amplitude = VREF * 10.0 ** (LEVEL_DBFS / 20.0);
    frequency = CYCLES * 1.0e-3 / POINTS;
    forever begin
      ainp = VREF / 2 + amplitude / 2 * $sin(2 * PI * frequency * $realtime);
      ainn = VREF / 2 - amplitude / 2 * $sin(2 * PI * frequency * $realtime);
      #50;
    end
  end

  // offset of each conversion, up by DRIFT over the first half of the record and back
  function automatic real shift(input integer conversion);
    integer distance;
    distance = conversion <= POINTS / 2 ? conversion : POINTS - conversion;
    shift = DRIFT * distance / (POINTS / 2);
  endfunction

  // trip point of a code with both half units off
  function automatic real live_trip(input logic [4:0] code);
    logic [15:0] on_p, on_n;
    on_p = '0;
    on_n = '0;
    for (int k = 1; k < 16; k++) begin
      on_n[k] = code[4] && k <= code[3:0];
      on_p[k] = !code[4] && k <= code[3:0];
    end
    live_trip = dut.trip(on_p, on_n);
  endfunction

  // record
  // A line is written at the start of f15, after the test decision of the frame and before the
  // step that it may cause, so the code is the one that the conversion used. The next
  // conversion's offset is set there too.
  integer file, count = 0;

  initial begin
    file = $fopen(FRAMES, "w");
    if (file == 0)
      $fatal(1, "esker_model_drift: cannot write %s", FRAMES);
  end

  always @(posedge dvalid) begin
    #1;
    $fdisplay(file, "%0d %b %.6e %.6e", count, trim, dut.offset_shift,
              live_trip(trim) + dut.offset_v + dut.offset_shift);
    count = count + 1;
    dut.offset_shift = shift(count);
    if (count == POINTS) begin
      $fclose(file);
      $finish;
    end
  end

  initial begin
    #((POINTS + 8) * 1000.0 + TRST);
    $fatal(1, "esker_model_drift: %0d of %0d conversions by the end of the run", count, POINTS);
  end

endmodule
