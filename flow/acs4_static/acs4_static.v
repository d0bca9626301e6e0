// acs4_static: the same add-compare-select step as flow/acs4/acs4_domino.v, written as plain RTL for the
// static baseline (kit cells only, synthesised by the flow). Same ports, same registers, same latency.
module acs4_static (clk, rst_n, pm0, pm1, bm0, bm1, pm_out, d_out);
  input clk, rst_n;
  input [3:0] pm0, pm1;
  input [2:0] bm0, bm1;
  output reg [4:0] pm_out;
  output reg d_out;
  reg [3:0] pm0_q, pm1_q;
  reg [2:0] bm0_q, bm1_q;
  wire [4:0] s0 = pm0_q + bm0_q;
  wire [4:0] s1 = pm1_q + bm1_q;
  wire d = (s1 <= s0);            // the reference's tie rule: on equality S1 counts as the smaller
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {pm0_q, pm1_q, bm0_q, bm1_q} <= 14'd0;
      {pm_out, d_out} <= 6'd0;
    end else begin
      {pm0_q, pm1_q, bm0_q, bm1_q} <= {pm0, pm1, bm0, bm1};
      pm_out <= d ? s1 : s0;
      d_out <= d;
    end
endmodule
