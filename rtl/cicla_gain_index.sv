// Gain table index from the K_DCO count

// The GAIN count difference D of two windows each at codes 192 apart gives
// K_D = D / (48 M). Entry i of the gain table serves K_D from
// 0.006 * 1.2063^(i - 1/2) up to the next edge, so an edge is crossed when
// 4096 D >= edge_at(i) * M with edge_at(i) = round(4096 * 48 * 0.006 * 1.2063^(i - 1/2)).
// D below the first edge or at the last one is outside the table. The
// thresholds are folded to constants for each window length, so no multiplier
// is built.

module cicla_gain_index (
  input  logic signed [13:0] difference,
  input  logic [6:0]         cycles,
  output logic [3:0]         index,
  output logic               in_table
);

  function automatic logic [14:0] edge_at(input int i);
    case (i)
      0:       return 15'd1074;
      1:       return 15'd1296;
      2:       return 15'd1563;
      3:       return 15'd1885;
      4:       return 15'd2274;
      5:       return 15'd2743;
      6:       return 15'd3309;
      7:       return 15'd3992;
      8:       return 15'd4816;
      9:       return 15'd5809;
      10:      return 15'd7008;
      11:      return 15'd8453;
      12:      return 15'd10197;
      13:      return 15'd12301;
      14:      return 15'd14839;
      15:      return 15'd17900;
      default: return 15'd21593;
    endcase
  endfunction

  // Least D that reaches edge i with a window of m cycles
  function automatic logic [13:0] threshold(input int i, input int m);
    return 14'((int'(edge_at(i)) * m + 4095) / 4096);
  endfunction

  function automatic logic [13:0] threshold_at(input int i, input logic [6:0] m);
    case (m)
      7'd64:   return threshold(i, 64);
      7'd57:   return threshold(i, 57);
      7'd51:   return threshold(i, 51);
      7'd47:   return threshold(i, 47);
      7'd43:   return threshold(i, 43);
      7'd39:   return threshold(i, 39);
      7'd37:   return threshold(i, 37);
      7'd34:   return threshold(i, 34);
      default: return threshold(i, 32);
    endcase
  endfunction

  logic [16:0] above;

  // Compare D with every edge
  always_comb
    for (int i = 0; i < 17; i++)
      above[i] = !difference[13] && difference >= $signed(threshold_at(i, cycles));

  // Count the inner edges passed
  always_comb begin
    index = 4'd0;
    for (int i = 1; i < 16; i++)
      if (above[i]) index = 4'(i);
  end

  assign in_table = above[0] && !above[16];

endmodule
