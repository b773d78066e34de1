// Serial divider

// Restoring division, one quotient bit a cycle. A zero divisor gives a quotient
// of all ones.

module cicla_divider #(
  parameter int WIDTH = 18
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] dividend,
  input  logic [WIDTH-1:0] divisor,
  output logic             done,
  output logic [WIDTH-1:0] quotient
);

  localparam int STEPS = $clog2(WIDTH + 1);

  logic             busy;
  logic [WIDTH-1:0] remainder;
  logic [WIDTH-1:0] divisor_q;
  logic [STEPS-1:0] steps_left;
  logic [WIDTH:0]   trial;

  // Shift in the next dividend bit and try the subtraction
  assign trial = {remainder, quotient[WIDTH-1]} - {1'b0, divisor_q};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy       <= 1'b0;
      done       <= 1'b0;
      remainder  <= '0;
      divisor_q  <= '0;
      quotient   <= '0;
      steps_left <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy       <= 1'b1;
        remainder  <= '0;
        divisor_q  <= divisor;
        quotient   <= dividend;
        steps_left <= STEPS'(WIDTH);
      end else if (busy) begin
        if (trial[WIDTH]) begin
          remainder <= {remainder[WIDTH-2:0], quotient[WIDTH-1]};
          quotient  <= {quotient[WIDTH-2:0], 1'b0};
        end else begin
          remainder <= trial[WIDTH-1:0];
          quotient  <= {quotient[WIDTH-2:0], 1'b1};
        end
        steps_left <= steps_left - 1'b1;
        if (steps_left == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

endmodule
