// CICLA phase generator model

module cicla_model_pg
  import cicla_model_pkg::*;
(
  input  logic       step,
  input  logic       inj_en,
  input  logic [4:0] band,
  input  logic [7:0] fine,
  input  logic [4:0] trim,
  input  real        dco_phase,
  input  real        dco_rate,
  input  real        dco_tuning,
  output real        phase,
  output real        rate,
  output real        free_frequency,
  output real        lag
);

  string folder;
  int    fine_count;
  real   fine_codes    [MAX_FINE];
  real   replica_ratio [BANDS][MAX_FINE];
  real   trim_ratio    [TRIMS];
  real   lock_range;
  real   last_ps;
  real   dco_start;
  real   dco_speed;
  real   f_free;
  real   f_lock;
  logic  injected;

  // Interpolate the replica ratio in fine
  function automatic real replica(input int band_code, input int fine_code);
    int  k;
    real share;
    k = 0;
    while (k < fine_count - 2 && real'(fine_code) > fine_codes[k + 1]) k++;
    share = (real'(fine_code) - fine_codes[k]) / (fine_codes[k + 1] - fine_codes[k]);
    return replica_ratio[band_code][k]
           + share * (replica_ratio[band_code][k + 1] - replica_ratio[band_code][k]);
  endfunction

  // Read the trim curve, the replica and the lock range
  initial begin
    int  fd;
    real value;
    if (!$value$plusargs("params=%s", folder)) $fatal(1, "no +params=FOLDER given");
    fd = open_params(folder, "pg");
    expect_key(fd, "pg", "trim_ratio", TRIMS);
    for (int t = 0; t < TRIMS; t++) trim_ratio[t] = read_value(fd, "pg", "trim_ratio");
    fine_count = array_key(fd, "pg", "fine_codes", MAX_FINE);
    for (int k = 0; k < fine_count; k++) fine_codes[k] = read_value(fd, "pg", "fine_codes");
    expect_key(fd, "pg", "replica_ratio", BANDS * fine_count);
    for (int b = 0; b < BANDS; b++)
      for (int k = 0; k < fine_count; k++) replica_ratio[b][k] = read_value(fd, "pg", "replica_ratio");
    lock_range = read_scalar(fd, "pg", "lock_range_frac");
    value = read_scalar(fd, "pg", "adler");
    close_params(fd, "pg");

    if (fine_count < 3 || fine_codes[0] != 0.0 || fine_codes[fine_count - 1] != 255.0)
      $fatal(1, "pg parameters: fine codes must run from 0 to 255 with at least 3 codes");
    if (value != 1.0) $fatal(1, "pg parameters: only the Adler injection model is built (adler 1)");
    if (lock_range <= 0.0 || lock_range > 0.5) $fatal(1, "pg parameters: lock range %g", lock_range);
    for (int t = 0; t < TRIMS; t++)
      if (trim_ratio[t] <= 0.0) $fatal(1, "pg parameters: trim ratio %0d is %g", t, trim_ratio[t]);
    last_ps        = 0.0;
    dco_start      = 0.0;
    dco_speed      = 0.0;
    f_free         = 0.0;
    f_lock         = 0.0;
    injected       = 1'b0;
    phase          = 0.0;
    rate           = 0.0;
    free_frequency = 0.0;
    lag            = 0.0;
  end

  // Integrate Adler's equation up to this step, in substeps of at most a
  // thirty-second of a reference cycle, against the DCO's phase over the same
  // interval. It runs 1 ps after the step, once the DCO has moved to it.
  always @(step) begin
    real span, dt, local_phase, local_dco, difference;
    int  substeps;
    #1;
    span = 1.0e-12 * ($realtime - 1.0 - last_ps);
    substeps = int'($ceil(span / (REF_S / 32.0)));
    if (substeps < 1) substeps = 1;
    dt = span / real'(substeps);
    local_phase = phase;
    local_dco = dco_start;
    for (int k = 0; k < substeps; k++) begin
      difference = local_dco - local_phase;
      difference = difference - $floor(difference + 0.5);
      local_phase = local_phase + dt * (f_free + (injected ? f_lock * $sin(2.0 * PI * difference) : 0.0));
      local_dco = local_dco + dco_speed * dt;
    end
    last_ps = $realtime - 1.0;

    // Set the free-running frequency and the pull until the next step
    dco_start = dco_phase;
    dco_speed = dco_rate;
    f_free = dco_tuning * replica(int'(band), int'(fine)) * trim_ratio[trim] / trim_ratio[16];
    f_lock = lock_range * dco_tuning;
    injected = inj_en;
    difference = dco_phase - local_phase;
    difference = difference - $floor(difference + 0.5);
    phase          <= local_phase;
    rate           <= f_free + (injected ? f_lock * $sin(2.0 * PI * difference) : 0.0);
    free_frequency <= f_free;
    lag            <= 2.0 * PI * difference;
  end

endmodule
