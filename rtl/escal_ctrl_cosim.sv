`timescale 1ns/1ps

// Bench-only wrapper for d_cosim, one input and one output vector
module escal_ctrl_cosim (
  input  logic [4:0]  in,
  output logic [27:0] out
);

  escal_ctrl ctrl (
    .clk     (in[4]),
    .rst_n   (in[3]),
    .cmp_hi  (in[2]),
    .cal_req (in[1]),
    .oe      (in[0]),
    .cal_en  (out[27]),
    .sel_pu  (out[26]),
    .pd_try  (out[25:21]),
    .pu_try  (out[20:16]),
    .pd_copy (out[15:11]),
    .pd_code (out[10:6]),
    .pu_code (out[5:1]),
    .done    (out[0])
  );

endmodule
