`timescale 1ns/1ps

module esker_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp,
  input  logic        bg_en,
  input  logic        trim_ld,
  input  logic [4:0]  trim_in,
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
  logic [3:0] magnitude;
  logic       half;
  logic [9:0] code;
  logic [9:0] trial;
  logic [4:0] next_cycle;

  logic [1:0] reset_sync;
  logic       run_n;

  logic        stored;
  logic        smpt_frame;
  logic        slot_next;
  logic        slot;
  logic        top_hold;
  logic        odd;
  logic        negative;
  logic        test_sign;
  logic [3:0]  test_magnitude;
  logic        even_up;
  logic        even_down;
  logic        vote_up;
  logic        vote_down;
  logic signed [4:0] count;
  logic        bank_sign;
  logic [3:0]  bank_magnitude;

  // reset synchroniser
  // release takes two edges, so the count starts at cycle 1 and cal_done stays on edge 28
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
      smpt_frame <= 1'b1;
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
      smpt_frame <= !cal_done || frame == 4'd15 || frame <= 4'd2;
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
      votes     <= 2'b00;
      sign      <= 1'b0;
      magnitude <= 4'd0;
      half      <= 1'b0;
      stored    <= 1'b0;
      code      <= MID_CODE;
    end else if (!cal_done) begin
      votes <= {votes[0], cmp};
      if (cycle == 5'd1) begin
        stored <= trim_ld;
        if (trim_ld) begin
          sign      <= trim_in[4];
          magnitude <= trim_in[3:0];
        end
      end
      if (!stored)
        case (cycle)
          5'd10: begin
            sign      <= majority;
            magnitude <= 4'b1000;
            half      <= 1'b1;
          end
          5'd14: magnitude <= {majority == sign, 3'b100};
          5'd18: magnitude <= {magnitude[3], majority == sign, 2'b10};
          5'd22: magnitude <= {magnitude[3:2], majority == sign, 1'b1};
          5'd26: magnitude <= {magnitude[3:1], majority == sign};
          default: ;
        endcase
    end else begin
      half <= 1'b0;
      if (frame == 4'd4)
        code <= MID_CODE;
      else
        code <= (cmp ? code & ~trial : code) | (trial >> 1);

      // background step at the second test of a pair
      if (slot && odd && count == (vote_up ? 5'sd7 : -5'sd7) && vote_up != vote_down) begin
        if (vote_up && negative)
          magnitude <= magnitude - 4'd1;
        else if (vote_up && magnitude != 4'd15) begin
          sign      <= 1'b1;
          magnitude <= magnitude + 4'd1;
        end else if (vote_down && !negative && magnitude != 4'd0)
          magnitude <= magnitude - 4'd1;
        else if (vote_down && magnitude != 4'd15) begin
          sign      <= 1'b0;
          magnitude <= magnitude + 4'd1;
        end
      end
    end
  end

  // background test codes
  // even frame: next code away from zero, odd frame: the code itself (-1 at zero), each with
  // the inactive bank's half unit; cmp high votes up only above the code, low down only below
  assign negative  = !sign && magnitude != 4'd0;
  assign slot_next = cal_done && frame == 4'd14 && bg_en;

  always_comb begin
    if (!odd) begin
      test_sign      = !negative;
      test_magnitude = magnitude == 4'd15 ? 4'd15 : magnitude + 4'd1;
    end else if (negative || magnitude == 4'd0) begin
      test_sign      = 1'b0;
      test_magnitude = negative ? magnitude : 4'd1;
    end else begin
      test_sign      = 1'b1;
      test_magnitude = magnitude;
    end
  end

  assign vote_up   = even_up || (odd && negative && cmp);
  assign vote_down = even_down || (odd && !negative && !cmp);

  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) begin
      slot      <= 1'b0;
      top_hold  <= 1'b0;
      odd       <= 1'b0;
      even_up   <= 1'b0;
      even_down <= 1'b0;
      count     <= 5'sd0;
    end else begin
      slot     <= slot_next;
      top_hold <= slot_next || (top_hold && frame == 4'd15);

      if (cal_done && frame == 4'd14 && !bg_en) begin
        odd   <= 1'b0;
        count <= 5'sd0;
      end

      if (slot && !odd) begin
        even_up   <= !negative && cmp;
        even_down <= negative && !cmp;
        odd       <= 1'b1;
      end else if (slot) begin
        even_up   <= 1'b0;
        even_down <= 1'b0;
        odd       <= 1'b0;
        if (vote_up == vote_down)
          count <= 5'sd0;
        else if (vote_up)
          count <= count < 0 || count == 5'sd7 ? 5'sd0 : count + 5'sd1;
        else
          count <= count > 0 || count == -5'sd7 ? 5'sd0 : count - 5'sd1;
      end
    end
  end

  // latch enable
  // set on the falling edge, high only for decisions that are used
  assign next_cycle = cycle + 5'd1;

  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n)
      cmp_en <= 1'b0;
    else if (!cal_done)
      cmp_en <= !stored && next_cycle >= 5'd8 && next_cycle <= 5'd26 && next_cycle[1:0] != 2'd3;
    else
      cmp_en <= (frame >= 4'd4 && frame <= 4'd13) || slot_next;
  end

  // outputs
  // the mid-code follows the rising-edge flag, so the dac moves with smpt at f4; a test's smpt
  // is held past the rising edge of f0, where the frame's own smpt takes over
  assign dac_p = mid_load ? MID_CODE : code;
  assign dac_n = ~dac_p;
  assign smpt  = smpt_frame || top_hold;

  assign trim = {sign, magnitude};

  assign bank_sign      = slot ? test_sign : sign;
  assign bank_magnitude = slot ? test_magnitude : magnitude;

  always_comb begin
    trim_p = 16'd0;
    trim_n = 16'd0;
    for (int k = 1; k < 16; k++) begin
      trim_n[k] = bank_sign && (k <= bank_magnitude);
      trim_p[k] = !bank_sign && (k <= bank_magnitude);
    end
    trim_p[0] = (half && !cal_done && sign) || (slot && test_sign);
    trim_n[0] = (half && !cal_done && !sign) || (slot && !test_sign);
  end

endmodule
