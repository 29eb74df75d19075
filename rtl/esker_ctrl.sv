`timescale 1ns/1ps

module esker_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp,
  output logic        cmp_en,
  output logic        smp,
  output logic        smpt,
  output logic [9:0]  dac_p,
  output logic [9:0]  dac_n,
  output logic [15:0] trim_p,
  output logic [15:0] trim_n,
  output logic [4:0]  trim,
  output logic        cal_done,
  output logic [9:0]  dout,
  output logic        dvalid
);

  localparam logic [9:0] MID_CODE = 10'b1000000000;

  logic [4:0] cycle;
  logic [3:0] frame;
  logic       mid_load;

  logic [1:0] votes;
  logic       majority;
  logic       sign;
  logic [3:0] mag;
  logic       half;
  logic [9:0] code;
  logic [9:0] trial;
  logic [4:0] next_cycle;

  logic [1:0] reset_sync;
  logic       run_n;

  // reset synchroniser
  // Reset asserts at once and releases on the second rising edge. The counter then starts at
  // cycle 1, not 0, so the two edges are taken from the settle cycles and CAL_DONE still rises
  // on the 28th edge after release.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // sequencing on the rising edge
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      cycle    <= 5'd1;
      frame    <= 4'd15;
      cal_done <= 1'b0;
      smp      <= 1'b0;
      smpt     <= 1'b1;
      mid_load <= 1'b0;
      dout     <= 10'd0;
      dvalid   <= 1'b0;
    end else begin
      if (!cal_done) begin
        cycle <= cycle + 5'd1;
        if (cycle == 5'd26)
          cal_done <= 1'b1;
      end else begin
        frame <= frame + 4'd1;
      end

      smp      <= cal_done && (frame == 4'd15 || frame <= 4'd2);
      smpt     <= !cal_done || frame == 4'd15 || frame <= 4'd2;
      mid_load <= cal_done && frame == 4'd3;
      dvalid   <= cal_done && frame == 4'd14;
      if (cal_done && frame == 4'd14)
        dout <= code;
    end
  end

  // decisions on the falling edge
  assign majority = (votes[1] & votes[0]) | (votes[1] & cmp) | (votes[0] & cmp);

  always_comb
    for (int i = 0; i < 10; i++)
      trial[i] = frame == 4'(14 - i);

  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) begin
      votes <= 2'b00;
      sign  <= 1'b0;
      mag   <= 4'd0;
      half  <= 1'b0;
      code  <= MID_CODE;
    end else if (!cal_done) begin
      votes <= {votes[0], cmp};
      case (cycle)
        5'd10: begin
          sign <= majority;
          mag  <= 4'b1000;
          half <= 1'b1;
        end
        5'd14: mag <= {majority == sign, 3'b100};
        5'd18: mag <= {mag[3], majority == sign, 2'b10};
        5'd22: mag <= {mag[3:2], majority == sign, 1'b1};
        5'd26: mag <= {mag[3:1], majority == sign};
        default: ;
      endcase
    end else begin
      half <= 1'b0;
      if (frame == 4'd4)
        code <= MID_CODE;
      else
        code <= (cmp ? code & ~trial : code) | (trial >> 1);
    end
  end

  // latch enable
  // It is set on the falling edge for the rising edge that follows, high only where that
  // decision is used: the votes at c8..c10 and three of every four cycles up to c26, and the
  // trials at f5..f14.
  assign next_cycle = cycle + 5'd1;

  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n)
      cmp_en <= 1'b0;
    else if (!cal_done)
      cmp_en <= next_cycle >= 5'd8 && next_cycle <= 5'd26 && next_cycle[1:0] != 2'd3;
    else
      cmp_en <= frame >= 4'd4 && frame <= 4'd13;
  end

  // outputs
  // The mid-code is switched in by the rising-edge flag so the DAC moves with SMPT at f4.
  assign dac_p = mid_load ? MID_CODE : code;
  assign dac_n = ~dac_p;

  assign trim = {sign, mag};

  always_comb begin
    trim_p = 16'd0;
    trim_n = 16'd0;
    for (int k = 1; k < 16; k++) begin
      trim_n[k] = sign && (k <= mag);
      trim_p[k] = !sign && (k <= mag);
    end
    trim_p[0] = half && !cal_done && sign;
    trim_n[0] = half && !cal_done && !sign;
  end

endmodule
