`timescale 1ns/1ps

// Every output must be known once reset is asserted, from a power-up state where every register
// and input is unknown, with the clock stopped or running, and after release.
module esker_ctrl_reset_tb;

  localparam real TCLK = 62.5;

  logic clk = 1'bx, rst_n = 1'bx, cmp = 1'bx;
  logic bg_en = 1'bx, trim_ld = 1'bx;
  logic [4:0] trim_in = 5'bx;
  logic cmp_en, smp, smpt, cal_done, dvalid;
  logic [9:0] dac_p, dac_n, dout;
  logic [15:0] trim_p, trim_n;
  logic [4:0] trim;

  esker_ctrl ctrl (
    .clk, .rst_n, .cmp, .bg_en, .trim_ld, .trim_in, .cmp_en, .smp, .smpt, .dac_p, .dac_n, .trim_p,
    .trim_n, .trim, .cal_done, .dout, .dvalid
  );

  // ports with an unknown or floating bit at any check
  logic [10:0] unknown = '0;

  task automatic sample(input string when);
    logic [10:0] now;
    now = {$isunknown(cmp_en), $isunknown(smp), $isunknown(smpt), $isunknown(dac_p),
           $isunknown(dac_n), $isunknown(trim_p), $isunknown(trim_n), $isunknown(trim),
           $isunknown(cal_done), $isunknown(dout), $isunknown(dvalid)};
    if (now != 0)
      $display("unknown outputs %b %s (cmp_en smp smpt dac_p dac_n trim_p trim_n trim cal_done dout dvalid)",
               now, when);
    unknown = unknown | now;
  endtask

  initial begin
    // reset with the clock and every input unknown, the clock stopped
    #5 rst_n = 1'b0;
    #1 sample("with reset asserted and no clock");

    // clock starts, inputs still unknown
    clk = 1'b0;
    fork
      forever #(TCLK / 2) clk = !clk;
    join_none
    repeat (3) @(negedge clk);
    sample("with reset held over three clock cycles");

    // release between edges, inputs known from then on, the background loop on at random
    cmp = 1'b0;
    bg_en = 1'b0;
    trim_ld = 1'b0;
    trim_in = 5'd0;
    #10 rst_n = 1'b1;
    repeat (200) begin
      @(negedge clk);
      cmp = $random;
      bg_en = $random;
      #1 sample("after release");
    end

    // a stored code loaded at release
    #7 rst_n = 1'b0;
    trim_ld = 1'b1;
    trim_in = 5'b10110;
    #1 sample("with reset asserted and TRIM_LD high");
    @(negedge clk);
    #10 rst_n = 1'b1;
    repeat (200) begin
      @(negedge clk);
      cmp = $random;
      bg_en = $random;
      #1 sample("after release with a stored code");
    end
    trim_ld = 1'b0;

    // reset again while converting, between and at an edge
    #7 rst_n = 1'b0;
    #1 sample("after reset in conversion");
    @(posedge clk) rst_n = 1'b1;
    @(posedge clk) rst_n = 1'b0;
    #1 sample("after reset at a clock edge");

    $display("reset_unknown = %0d", $countones(unknown));
    $finish;
  end

endmodule
