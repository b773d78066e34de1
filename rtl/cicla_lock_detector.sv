// Lock detector

module cicla_lock_detector (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              tracking,
  input  logic              locked,
  input  logic signed [9:0] error,
  input  logic [7:0]        fine,
  output logic              acquire,
  output logic              lose
);

  localparam logic [6:0] ACQUIRE_CYCLES = 7'd64;
  localparam logic [2:0] FAR_CYCLES     = 3'd4;
  localparam logic [4:0] PINNED_CYCLES  = 5'd16;

  logic       near;
  logic       far;
  logic       pinned;
  logic [6:0] near_count;
  logic [2:0] far_count;
  logic [4:0] pinned_count;

  // Judge this cycle's error and code
  assign near   = error >= -10'sd3 && error <= 10'sd3;
  assign far    = error > 10'sd9 || error < -10'sd9;
  assign pinned = fine == 8'h00 || fine == 8'hFF;

  // Count runs, each ending with the cycle that breaks it
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      near_count   <= 7'd0;
      far_count    <= 3'd0;
      pinned_count <= 5'd0;
    end else begin
      near_count   <= (tracking && !locked && near) ? near_count + 7'd1 : 7'd0;
      far_count    <= (locked && far) ? far_count + 3'd1 : 3'd0;
      pinned_count <= (locked && pinned) ? pinned_count + 5'd1 : 5'd0;
    end

  assign acquire = tracking && !locked && near && near_count == ACQUIRE_CYCLES - 7'd1;
  assign lose = locked && ((far && far_count == FAR_CYCLES - 3'd1) ||
                           (pinned && pinned_count == PINNED_CYCLES - 5'd1));

endmodule
