`timescale 1ns/1ps

// coherent sine on the model, DOUT of every conversion to CODES
module esker_model_sine #(
  parameter PARAMS    = "model.params",
  parameter CODES     = "sine_codes.txt",
  parameter integer POINTS    = 1024,
  parameter integer CYCLES    = 511,
  parameter real    LEVEL_DBFS = -0.5,
  parameter real    VDD       = 1.2,
  parameter real    VREF      = 1.0,
  parameter integer SEED      = 1
);

  localparam real PI = 3.14159265358979;
  localparam real TCLK = 62.5;
  localparam real TRST = 1100.0;

  real  ainp, ainn, vref, avdd;
  logic clk = 1'b0, rst_n = 1'b0;
  logic [9:0] dout;
  logic dvalid, cal_done;
  logic [4:0] trim;

  esker_adc_rnm #(.PARAMS(PARAMS), .SEED(SEED)) dut (
    .ainp, .ainn, .vref, .avdd, .clk, .rst_n, .bg_en(1'b0), .trim_ld(1'b0), .trim_in(5'd0),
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

  // input
  // It is updated every 50 ps from the edge before each sampling edge until 8 ns after it, and
  // every 10 ns elsewhere, so the held value is that of a continuous sine.
  real amplitude, frequency;
  logic fine = 1'b0;

  initial begin
    amplitude = VREF * 10.0 ** (LEVEL_DBFS / 20.0);
    frequency = CYCLES * 1.0e-3 / POINTS;
    forever begin
      ainp = VREF / 2 + amplitude / 2 * $sin(2 * PI * frequency * $realtime);
      ainn = VREF / 2 - amplitude / 2 * $sin(2 * PI * frequency * $realtime);
      #(fine ? 0.05 : 10.0);
    end
  end

  always @(posedge cal_done or posedge dvalid) begin
    repeat (4) @(posedge clk);
    fine = 1'b1;
    @(posedge clk);
    #8 fine = 1'b0;
  end

  // record
  integer file, count = 0;

  initial begin
    file = $fopen(CODES, "w");
    if (file == 0) begin
      $fatal(1, "esker_model_sine: cannot write %s", CODES);
    end
  end

  always @(posedge dvalid) begin
    #1;
    $fdisplay(file, "%0d", dout);
    count = count + 1;
    if (count == POINTS) begin
      $fclose(file);
      $display("trim_code = %0d", trim);
      $finish;
    end
  end

  initial begin
    #((POINTS + 8) * 1000.0 + TRST);
    $fatal(1, "esker_model_sine: %0d of %0d conversions by the end of the run", count, POINTS);
  end

endmodule
