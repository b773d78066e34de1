// Gated count window

// count_en and count_clear come straight from flops, because the counter
// synchronises count_en on its own clock and takes count_clear as an
// asynchronous clear. Between windows the counter is held clear.

module cicla_window (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        free,
  input  logic        start,
  input  logic [6:0]  cycles,
  input  logic [10:0] cnt,
  input  logic        cnt_ovf,
  output logic        count_en,
  output logic        count_clear,
  output logic        ready,
  output logic        captured,
  output logic [11:0] count
);

  logic       active;
  logic [6:0] cycle;
  logic [6:0] length;

  // Accept a start when idle or in the clear cycle
  assign ready = !active || cycle == length + 7'd3;

  // Step through the window
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      active      <= 1'b0;
      cycle       <= 7'd0;
      length      <= 7'd32;
      count_en    <= 1'b0;
      count_clear <= 1'b1;
      captured    <= 1'b0;
      count       <= 12'd0;
    end else begin
      captured <= 1'b0;
      if (free) begin
        active      <= 1'b0;
        cycle       <= 7'd0;
        count_en    <= 1'b1;
        count_clear <= 1'b0;
      end else if (start && ready) begin
        active      <= 1'b1;
        cycle       <= 7'd0;
        length      <= cycles;
        count_en    <= 1'b1;
        count_clear <= 1'b0;
      end else if (active) begin
        cycle       <= cycle + 7'd1;
        count_en    <= cycle + 7'd1 < length;
        count_clear <= cycle + 7'd1 >= length + 7'd3;
        if (cycle == length + 7'd3) active <= 1'b0;
        // Read an overflowed count as too fast
        if (cycle == length + 7'd1) begin
          captured <= 1'b1;
          count    <= cnt_ovf ? 12'hFFF : {1'b0, cnt};
        end
      end else begin
        count_en    <= 1'b0;
        count_clear <= 1'b1;
      end
    end

endmodule
