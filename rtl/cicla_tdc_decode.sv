// TDC code decoder

// SAFF k reads ph_tdc[k] against ph_tdc[k+4], so a clean sample is a run of
// exactly four ones ending at the code t (t = 3 reads 8'h0F). Any other pattern
// is a bubble. It decodes to the clean code nearest in Hamming distance. When
// several codes are equally near, the first code of their circular run is
// taken (of two runs, the one that starts lower), so a bubble on a bin edge
// goes to the earlier bin (3 rather than 4, 7 rather than 0). When all eight
// are equally near the code is 0.

module cicla_tdc_decode (
  input  logic [7:0] tdc_bits,
  output logic [2:0] code,
  output logic       bubble
);

  function automatic logic [7:0] clean_pattern(input logic [2:0] t);
    case (t)
      3'd0: return 8'hE1;
      3'd1: return 8'hC3;
      3'd2: return 8'h87;
      3'd3: return 8'h0F;
      3'd4: return 8'h1E;
      3'd5: return 8'h3C;
      3'd6: return 8'h78;
      3'd7: return 8'hF0;
    endcase
  endfunction

  function automatic logic [3:0] ones(input logic [7:0] bits);
    ones = 4'd0;
    for (int k = 0; k < 8; k++) ones = ones + {3'd0, bits[k]};
  endfunction

  logic [7:0][3:0] distance;
  logic [3:0]      nearest;
  logic [7:0]      tied;
  logic [3:0]      ends;
  logic            pair_equal;

  // Measure the distance to every clean code
  always_comb begin
    nearest = 4'd8;
    for (int t = 0; t < 8; t++) begin
      distance[t] = ones(tdc_bits ^ clean_pattern(3'(t)));
      if (distance[t] < nearest) nearest = distance[t];
    end
  end

  // Pick the first code of the lowest run of nearest codes
  always_comb begin
    for (int t = 0; t < 8; t++) tied[t] = distance[t] == nearest;
    code = 3'd0;
    for (int t = 7; t >= 0; t--)
      if (tied[t] && !tied[(t + 7) % 8]) code = 3'(t);
  end

  // Flag a bubble
  always_comb begin
    ends = 4'd0;
    pair_equal = 1'b0;
    for (int k = 0; k < 8; k++) ends = ends + {3'd0, tdc_bits[k] & ~tdc_bits[(k + 1) % 8]};
    for (int k = 0; k < 4; k++) pair_equal = pair_equal | (tdc_bits[k] == tdc_bits[k + 4]);
    bubble = (ends != 4'd1) || pair_equal;
  end

endmodule
