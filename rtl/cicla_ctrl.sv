// CICLA loop control

module cicla_ctrl
  import cicla_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic [7:0]        tdc_q,
  input  logic [5:0]        cnt_a,
  input  logic [5:0]        cnt_b,
  input  logic [4:0]        n_div,
  input  logic              preset_en,
  input  logic [4:0]        preset_band,
  input  logic [7:0]        preset_fine,
  input  logic [4:0]        preset_trim,
  input  logic [3:0]        preset_gain,
  input  logic [8:0]        preset_phase,
  output logic [4:0]        band,
  output logic [7:0]        fine,
  output logic [4:0]        trim,
  output logic              inj_en,
  output logic              sel_pg,
  output logic              dco_en,
  output logic              bias_en,
  output logic              locked,
  output logic              lock_lost,
  output logic signed [9:0] phase_err,
  output logic [8:0]        phase_word,
  output logic [2:0]        state
);

  state_t            state_q;
  state_t            entry_state;
  logic              started;
  logic              aligned;
  logic              tracking;
  logic              align;
  logic [4:0]        entry_band;
  logic [7:0]        entry_fine;
  logic [4:0]        entry_trim;
  logic [4:0]        band_q;
  logic [4:0]        trim_q;
  logic              inj_en_q;
  logic              sel_pg_q;
  logic [3:0]        gain_index;
  logic [10:0]       kp;
  logic [13:0]       ki;
  logic [8:0]        phase;
  logic signed [9:0] error;
  logic [15:0]       level;
  logic [7:0]        fine_q;
  logic              acquire;
  logic              lose;
  logic              in_lock;

  /* verilator lint_off UNUSEDSIGNAL */
  // Read by the testbenches and the co-simulation log
  logic [8:0]        reference;
  logic              bubble;
  logic [23:0]       integral;
  /* verilator lint_on UNUSEDSIGNAL */

  // Choose the codes taken when reset is released
  always_comb
    if (preset_en) entry_state = PHASE;
    else           entry_state = BIAS;

  assign entry_band  = preset_en ? preset_band : BAND_MID;
  assign entry_fine  = preset_en ? preset_fine : FINE_MID;
  assign entry_trim  = preset_en ? preset_trim : TRIM_MID;

  // Leave reset into PHASE or BIAS on the first rising edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started    <= 1'b0;
      state_q    <= BIAS;
      band_q     <= BAND_MID;
      trim_q     <= TRIM_MID;
      inj_en_q   <= 1'b0;
      sel_pg_q   <= 1'b0;
      gain_index <= 4'd0;
      lock_lost  <= 1'b0;
    end else if (!started) begin
      started    <= 1'b1;
      state_q    <= entry_state;
      band_q     <= entry_band;
      trim_q     <= entry_trim;
      inj_en_q   <= preset_en;
      sel_pg_q   <= preset_en;
      gain_index <= preset_gain;
    end else begin
      case (state_q)
        PHASE:
          if (acquire) state_q <= LOCKED;
        LOCKED:
          if (lose) begin
            state_q   <= PHASE;
            lock_lost <= 1'b1;
          end
        default: ;
      endcase
    end

  // Preset R on the first cycle in PHASE, after one clean TDC sample
  assign tracking = started && (state_q == PHASE || state_q == LOCKED);
  assign align    = tracking && !aligned;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)        aligned <= 1'b0;
    else if (tracking) aligned <= 1'b1;

  cicla_phase_detector detector (
    .clk          (clk),
    .rst_n        (rst_n),
    .tdc_q        (tdc_q),
    .cnt_a        (cnt_a),
    .cnt_b        (cnt_b),
    .n_div        (n_div),
    .align        (align),
    .preset_phase (preset_phase),
    .phase        (phase),
    .reference    (reference),
    .error        (error),
    .bubble       (bubble)
  );

  cicla_gain_table gains (
    .index (gain_index),
    .kp    (kp),
    .ki    (ki)
  );

  cicla_loop_filter filter (
    .clk       (clk),
    .rst_n     (rst_n),
    .load      (!started),
    .load_code (entry_fine),
    .enable    (tracking),
    .error     (error),
    .kp        (kp),
    .ki        (ki),
    .level     (level),
    .integral  (integral)
  );

  cicla_sigma_delta modulator (
    .clk       (clk),
    .rst_n     (rst_n),
    .load      (!started),
    .load_code (entry_fine),
    .enable    (tracking),
    .level     (level),
    .fine      (fine_q)
  );

  assign in_lock = started && state_q == LOCKED;

  cicla_lock_detector lock_detector (
    .clk      (clk),
    .rst_n    (rst_n),
    .tracking (tracking),
    .locked   (in_lock),
    .error    (error),
    .fine     (fine_q),
    .acquire  (acquire),
    .lose     (lose)
  );

  // Register the measured phase and the error in use
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase_word <= 9'd0;
      phase_err  <= 10'sd0;
    end else begin
      phase_word <= phase;
      phase_err  <= tracking ? error : 10'sd0;
    end

  // Show the entry codes while in reset, so that releasing reset never steps
  // the oscillator or the counter clock
  assign state  = started ? state_q  : entry_state;
  assign band   = started ? band_q   : entry_band;
  assign fine   = started ? fine_q   : entry_fine;
  assign trim   = started ? trim_q   : entry_trim;
  assign inj_en = started ? inj_en_q : preset_en;
  assign sel_pg = started ? sel_pg_q : preset_en;

  assign locked  = in_lock;
  assign dco_en  = 1'b1;
  assign bias_en = 1'b1;

`ifndef SYNTHESIS
  // Check that P advances by 8*N +- 2 in every locked cycle
  logic [8:0]        phase_last;
  logic              locked_last;
  logic signed [8:0] advance_error;

  always_ff @(posedge clk) begin
    phase_last  <= phase_word;
    locked_last <= locked;
  end

  assign advance_error = phase_word - phase_last - {1'b0, n_div, 3'd0};

  always @(posedge clk)
    if (locked && locked_last)
      assert (advance_error >= -9'sd2 && advance_error <= 9'sd2)
        else $error("P advanced by %0d steps, expected %0d +- 2",
                    9'(phase_word - phase_last), 8 * n_div);
`endif

endmodule
