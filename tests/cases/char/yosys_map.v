// Small design for the Yosys mapping check: a 4-bit counter with asynchronous reset
// (maps to dfrtp) and a register with asynchronous set (maps to dfstp).
module yosys_map (input clk, input rst_n, input set_n, input en, input d, output reg [3:0] q, output reg s);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 4'd0; else if (en) q <= q + 4'd1;
  always @(posedge clk or negedge set_n)
    if (!set_n) s <= 1'b1; else s <= d ^ q[3];
endmodule
