`timescale 1ns/1ps

// the icarus shim of d_cosim moves at most 32 bits a port, so the 72 outputs take three
module esker_ctrl_cosim (
  input  logic [9:0]  in,
  output logic [22:0] out_dac,
  output logic [31:0] out_trim,
  output logic [16:0] out_data
);

  esker_ctrl ctrl (
    .clk      (in[9]),
    .rst_n    (in[8]),
    .cmp      (in[7]),
    .bg_en    (in[6]),
    .trim_ld  (in[5]),
    .trim_in  (in[4:0]),
    .cmp_en   (out_dac[22]),
    .smp      (out_dac[21]),
    .smpt     (out_dac[20]),
    .dac_p    (out_dac[19:10]),
    .dac_n    (out_dac[9:0]),
    .trim_p   (out_trim[31:16]),
    .trim_n   (out_trim[15:0]),
    .trim     (out_data[16:12]),
    .cal_done (out_data[11]),
    .dout     (out_data[10:1]),
    .dvalid   (out_data[0])
  );

endmodule
