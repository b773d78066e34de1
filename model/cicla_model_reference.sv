// CICLA reference clock model

module cicla_model_reference
  import cicla_model_pkg::*;
(
  input  logic ref_clk,
  input  real  amplitude_ps,
  input  real  frequency_hz,
  input  real  jump_ps,
  output real  offset_ps,
  output real  modulation_ps
);

  string           folder;
  int              seed;
  real             white_ps;
  real             draw;
  longint          edge_index;
  longint unsigned random_state;

  // Read the reference's white noise
  initial begin
    int  fd;
    real value;
    if (!$value$plusargs("params=%s", folder)) $fatal(1, "no +params=FOLDER given");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=N given");
    random_state = seed_state(seed, 4);
    fd = open_params(folder, "noise");
    value    = read_scalar(fd, "noise", "dco_sigma_ps_per_cycle");
    value    = read_scalar(fd, "noise", "pg_white_ps");
    white_ps = read_scalar(fd, "noise", "ref_white_ps");
    value    = read_scalar(fd, "noise", "dco_flicker_corner_hz");
    close_params(fd, "noise");
    if (white_ps < 0.0) $fatal(1, "noise parameters: negative reference noise");
    edge_index    = 0;
    offset_ps     = 0.0;
    modulation_ps = 0.0;
  end

  // Place this edge; the TDC reads it 2 ps later
  always @(posedge ref_clk) begin
    real modulation;
    edge_index = edge_index + 1;
    random_state = next_state(next_state(random_state));
    draw = gaussian(random_state);
    modulation = amplitude_ps * $sin(2.0 * PI * frequency_hz * REF_S * real'(edge_index));
    modulation_ps <= modulation;
    offset_ps     <= modulation + jump_ps + draw * white_ps;
  end

endmodule
