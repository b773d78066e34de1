// CICLA control types

package cicla_pkg;

  typedef enum logic [2:0] {
    BIAS   = 3'd0,
    BAND   = 3'd1,
    GAIN   = 3'd2,
    FLL    = 3'd3,
    TRIM   = 3'd4,
    PHASE  = 3'd5,
    LOCKED = 3'd6,
    FAIL   = 3'd7
  } state_t;

  // Codes at reset and in BIAS
  localparam logic [4:0] BAND_MID = 5'd16;
  localparam logic [7:0] FINE_MID = 8'd128;
  localparam logic [4:0] TRIM_MID = 5'd16;

endpackage
