// CICLA DCO model

module cicla_model_dco
  import cicla_model_pkg::*;
(
  input  logic       step,
  input  logic       cycle_start,
  input  logic       enable,
  input  logic [4:0] band,
  input  logic [7:0] fine,
  input  real        shift,
  output real        phase,
  output real        rate,
  output real        tuning
);

  // Flicker FM as a sum of first-order processes, half a decade apart
  localparam int  POLES        = 9;
  localparam real POLE_LOW_HZ  = 1.0e3;
  localparam real POLE_RATIO   = 3.16227766016838;

  string           folder;
  int              seed;
  int              fine_count;
  real             fine_codes [MAX_FINE];
  real             table_hz   [BANDS][MAX_FINE];
  real             sigma_s;
  real             corner_hz;
  real             pole_gain  [POLES];
  real             pole_drive [POLES];
  real             pole_state [POLES];
  real             noise_rate;
  real             last_ps;
  real             shifted;
  real             draw;
  longint unsigned random_state;

  // Interpolate the measured tuning in fine
  function automatic real tune(input int band_code, input int fine_code);
    int  k;
    real share;
    k = 0;
    while (k < fine_count - 2 && real'(fine_code) > fine_codes[k + 1]) k++;
    share = (real'(fine_code) - fine_codes[k]) / (fine_codes[k + 1] - fine_codes[k]);
    return table_hz[band_code][k] + share * (table_hz[band_code][k + 1] - table_hz[band_code][k]);
  endfunction

  // Read the tuning table and the noise
  initial begin
    int  fd;
    real value;
    if (!$value$plusargs("params=%s", folder)) $fatal(1, "no +params=FOLDER given");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=N given");
    random_state = seed_state(seed, 1);

    fd = open_params(folder, "dco");
    fine_count = array_key(fd, "dco", "fine_codes", MAX_FINE);
    for (int k = 0; k < fine_count; k++) fine_codes[k] = read_value(fd, "dco", "fine_codes");
    expect_key(fd, "dco", "freq_hz", BANDS * fine_count);
    for (int b = 0; b < BANDS; b++)
      for (int k = 0; k < fine_count; k++) begin
        value = read_value(fd, "dco", "freq_hz");
        if (value <= 0.0) $fatal(1, "dco parameters: band %0d, fine %0.0f at %g Hz", b, fine_codes[k], value);
        table_hz[b][k] = value;
      end
    close_params(fd, "dco");
    if (fine_count < 3 || fine_codes[0] != 0.0 || fine_codes[fine_count - 1] != 255.0)
      $fatal(1, "dco parameters: fine codes must run from 0 to 255 with at least 3 codes");
    for (int k = 1; k < fine_count; k++)
      if (fine_codes[k] <= fine_codes[k - 1]) $fatal(1, "dco parameters: fine codes not increasing");

    fd = open_params(folder, "noise");
    sigma_s   = 1.0e-12 * read_scalar(fd, "noise", "dco_sigma_ps_per_cycle");
    value     = read_scalar(fd, "noise", "pg_white_ps");
    value     = read_scalar(fd, "noise", "ref_white_ps");
    corner_hz = read_scalar(fd, "noise", "dco_flicker_corner_hz");
    close_params(fd, "noise");
    if (sigma_s < 0.0 || corner_hz < 0.0) $fatal(1, "noise parameters: negative DCO noise");

    // Size each pole for S_y = h0 * corner / f over the span of the poles
    for (int i = 0; i < POLES; i++) begin
      pole_gain[i]  = $exp(-2.0 * PI * POLE_LOW_HZ * (POLE_RATIO ** i) * REF_S);
      pole_drive[i] = $sqrt(1.0 - pole_gain[i] * pole_gain[i]);
      pole_state[i] = 0.0;
    end
    noise_rate = 0.0;
    last_ps    = 0.0;
    shifted    = 0.0;
    phase      = 0.0;
    rate       = 0.0;
    tuning     = tune(16, 128);
  end

  // Advance to this step at the last rate, then set the rate until the next.
  // The cycle's noise is drawn at each reference edge, and a change of shift
  // moves the phase at once.
  always @(step) begin
    real f_hz, white, flicker, h0;
    f_hz = tune(int'(band), int'(fine));
    if (cycle_start) begin
      random_state = next_state(next_state(random_state));
      draw = gaussian(random_state);
      // sigma is the jitter that the 1/f^2 noise accumulates over one reference cycle
      white = draw * sigma_s * f_hz;
      h0 = 2.0 * sigma_s * sigma_s / REF_S;
      flicker = 0.0;
      for (int i = 0; i < POLES; i++) begin
        random_state = next_state(next_state(random_state));
        draw = gaussian(random_state);
        pole_state[i] = pole_gain[i] * pole_state[i] + pole_drive[i] * draw;
        flicker = flicker + pole_state[i];
      end
      flicker = flicker * $sqrt(h0 * corner_hz * $ln(POLE_RATIO)) * f_hz * REF_S;
      noise_rate = (white + flicker) / REF_S;
    end
    phase  <= phase + rate * 1.0e-12 * ($realtime - last_ps) + shift - shifted;
    shifted = shift;
    rate   <= enable ? f_hz + noise_rate : 0.0;
    tuning <= f_hz;
    last_ps = $realtime;
  end

endmodule
