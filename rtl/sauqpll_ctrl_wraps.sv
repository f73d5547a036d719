module sauqpll_ctrl_wraps #(
  parameter int WIDTH = 10
) (
  input  logic             cnt_clk,
  input  logic             cnt_clr,
  output logic [WIDTH-1:0] wraps
);

  // cnt_clr is released only while cnt_gate is low and cnt_clk is parked,
  // so its release needs no recovery timing against cnt_clk
  always_ff @(posedge cnt_clk or posedge cnt_clr) begin
    if (cnt_clr)
      wraps <= '0;
    else
      wraps <= wraps + 1'b1;
  end

endmodule
