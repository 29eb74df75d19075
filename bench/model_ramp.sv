`timescale 1ns/1ps

// the ramp bench's input breakpoints on the model, DOUT of the first conversions to CODES
module esker_model_ramp #(
  parameter PARAMS          = "model.params",
  parameter INPUTS          = "inputs.txt",
  parameter CODES           = "model_codes.txt",
  parameter integer POINTS  = 8,
  parameter real    VDD     = 1.2,
  parameter real    VREF    = 1.0,
  parameter integer SEED    = 1
);

  localparam real TCLK = 62.5;
  localparam real TRST = 1100.0;

  real  ainp = 0.0, ainn = 0.0, vref, avdd;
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

  // input, each breakpoint's values from its time on
  integer inputs, fields;
  real time_ns, plus, minus;

  initial begin
    inputs = $fopen(INPUTS, "r");
    if (inputs == 0)
      $fatal(1, "esker_model_ramp: cannot open %s", INPUTS);
    while (!$feof(inputs)) begin
      fields = $fscanf(inputs, "%f %f %f\n", time_ns, plus, minus);
      if (fields == 3) begin
        if (time_ns < $realtime)
          $fatal(1, "esker_model_ramp: breakpoint at %f ns is out of order", time_ns);
        #(time_ns - $realtime);
        ainp = plus;
        ainn = minus;
      end else if (fields > 0 || !$feof(inputs))
        $fatal(1, "esker_model_ramp: unreadable line in %s", INPUTS);
    end
    $fclose(inputs);
  end

  // record
  integer file, count = 0;

  initial begin
    file = $fopen(CODES, "w");
    if (file == 0)
      $fatal(1, "esker_model_ramp: cannot write %s", CODES);
  end

  always @(posedge dvalid) begin
    #1;
    $fdisplay(file, "%0d %0d", count, dout);
    count = count + 1;
    if (count == POINTS) begin
      $fclose(file);
      $display("trim_code = %0d", trim);
      $finish;
    end
  end

  initial begin
    #((POINTS + 8) * 1000.0 + TRST);
    $fatal(1, "esker_model_ramp: %0d of %0d conversions by the end of the run", count, POINTS);
  end

endmodule
