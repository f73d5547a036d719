module sauqpll_ctrl_divide #(
  parameter int NUMERATOR_WIDTH = 22,
  parameter int DIVISOR_WIDTH = 13
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       start,
  input  logic [NUMERATOR_WIDTH-1:0] numerator,
  input  logic [DIVISOR_WIDTH-1:0]   divisor,
  output logic                       done,
  output logic [NUMERATOR_WIDTH-1:0] quotient
);

  localparam int STEP_WIDTH = $clog2(NUMERATOR_WIDTH + 1);

  logic [DIVISOR_WIDTH-1:0] remainder;
  logic [STEP_WIDTH-1:0]    steps_left;
  logic [DIVISOR_WIDTH:0]   shifted;
  logic                     fits;

  assign shifted = {remainder, quotient[NUMERATOR_WIDTH-1]};
  assign fits = shifted >= {1'b0, divisor};

  // restoring division, one quotient bit a cycle; a zero divisor gives all ones
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      quotient <= '0;
      steps_left <= '0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= '0;
        quotient <= numerator;
        steps_left <= STEP_WIDTH'(NUMERATOR_WIDTH);
      end else if (steps_left != 0) begin
        remainder <= fits ? DIVISOR_WIDTH'(shifted - {1'b0, divisor}) : shifted[DIVISOR_WIDTH-1:0];
        quotient <= {quotient[NUMERATOR_WIDTH-2:0], fits};
        steps_left <= steps_left - 1'b1;
        done <= steps_left == 1;
      end
    end
  end

endmodule
