// CICLA TDC model

module cicla_model_tdc
  import cicla_model_pkg::*;
(
  input  logic       ref_clk,
  input  real        pg_phase,
  input  real        pg_rate,
  input  real        offset_ps,
  input  logic       align,
  input  real        align_target,
  output logic [7:0] tdc_q,
  output real        sample_phase
);

  localparam int  OUTPUT_DELAY_PS = 50;
  localparam real STEP_PS_AT_4GHZ = 31.25;

  string           folder;
  int              seed;
  real             edges [8];
  real             pg_white_s;
  real             align_ps;
  real             draw;
  longint unsigned random_state;

  // Read the bin-edge errors and the PG's white noise
  initial begin
    int  fd;
    real value;
    if (!$value$plusargs("params=%s", folder)) $fatal(1, "no +params=FOLDER given");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=N given");
    random_state = seed_state(seed, 3);
    fd = open_params(folder, "tdc");
    expect_key(fd, "tdc", "edges_ps_at_4ghz", 8);
    for (int k = 0; k < 8; k++) begin
      value = read_value(fd, "tdc", "edges_ps_at_4ghz");
      if (value <= -0.5 * STEP_PS_AT_4GHZ || value >= 0.5 * STEP_PS_AT_4GHZ)
        $fatal(1, "tdc parameters: edge %0d is %g ps off, half a step or more", k, value);
      edges[k] = real'(k) + value / STEP_PS_AT_4GHZ;
    end
    close_params(fd, "tdc");
    fd = open_params(folder, "noise");
    value      = read_scalar(fd, "noise", "dco_sigma_ps_per_cycle");
    pg_white_s = 1.0e-12 * read_scalar(fd, "noise", "pg_white_ps");
    value      = read_scalar(fd, "noise", "ref_white_ps");
    value      = read_scalar(fd, "noise", "dco_flicker_corner_hz");
    close_params(fd, "noise");
    if (pg_white_s < 0.0) $fatal(1, "noise parameters: negative PG noise");
    align_ps     = 0.0;
    sample_phase = 0.0;
    tdc_q        = 8'h0F;
  end

  // Decode a phase into the code of the bin edge just below it. The edge
  // errors scale with the period, as ring delays do.
  function automatic int code_of(input real cycles);
    real position, above, nearest;
    int  code;
    position = 8.0 * (cycles - $floor(cycles));
    nearest = 9.0;
    code = 0;
    for (int k = 0; k < 8; k++) begin
      above = position - edges[k];
      above = above - 8.0 * $floor(above / 8.0);
      if (above < nearest) begin
        nearest = above;
        code = k;
      end
    end
    return code;
  endfunction

  // Clean thermometer pattern: four ones ending at the code
  function automatic logic [7:0] pattern(input int code);
    logic [7:0] bits;
    bits = 8'd0;
    for (int k = 0; k < 4; k++) bits[(code - k + 8) % 8] = 1'b1;
    return bits;
  endfunction

  // Sample the PG at the reference edge, moved by the reference's offset. It
  // runs 2 ps after the edge, once the PG has moved to it.
  always @(posedge ref_clk) begin
    real sample, shift;
    #2;
    random_state = next_state(next_state(random_state));
    draw = gaussian(random_state);
    sample = pg_phase + pg_rate * 1.0e-12 * (offset_ps + align_ps) + draw * pg_white_s * pg_rate;
    if (align) begin
      shift = align_target - (sample - $floor(sample));
      shift = shift - $floor(shift + 0.5);
      align_ps = align_ps + 1.0e12 * shift / pg_rate;
      sample = sample + shift;
    end
    sample_phase = sample;
    #(OUTPUT_DELAY_PS - 2) tdc_q = pattern(code_of(sample));
  end

endmodule
