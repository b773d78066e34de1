// Fine code sigma-delta

module cicla_sigma_delta (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [7:0]  load_code,
  input  logic        enable,
  input  logic [15:0] level,
  output logic [7:0]  fine
);

  logic [7:0] residue;
  logic [8:0] sum;

  // Carry the fraction into the LSB, first order
  assign sum = {1'b0, residue} + {1'b0, level[7:0]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fine    <= cicla_pkg::FINE_MID;
      residue <= 8'd0;
    end else if (load) begin
      fine    <= load_code;
      residue <= 8'd0;
    end else if (enable) begin
      fine    <= (level[15:8] == 8'hFF) ? 8'hFF : level[15:8] + {7'd0, sum[8]};
      residue <= sum[7:0];
    end

endmodule
