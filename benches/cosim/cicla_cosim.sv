`timescale 1ps/1ps
// CICLA control for d_cosim

// The ngspice shim moves port bits with a 32-bit shift, so each vector stays
// under 32 bits. Both pairs fall in Verilator's 32-bit port class, which keeps
// them in declaration order: din = {din_high, din_low}, dout = {dout_high, dout_low}.
// The shim also frees the Verilator context after setup, so the run log goes
// out with $display, which needs no context, rather than to a file.

module cicla_cosim (
  input  logic [29:0] din_high,
  input  logic [28:0] din_low,
  output logic [22:0] dout_high,
  output logic [22:0] dout_low
);

  logic [58:0]       din;
  logic [45:0]       dout;
  logic              clk, rst_n;
  logic [4:0]        band;
  logic [7:0]        fine;
  logic [4:0]        trim;
  logic              inj_en, sel_pg, dco_en, bias_en, locked, lock_lost;
  logic signed [9:0] phase_err;
  logic [8:0]        phase_word;
  logic [2:0]        state;

  assign din   = {din_high, din_low};
  assign clk   = din[58];
  assign rst_n = din[57];

  cicla_ctrl dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .tdc_q        (din[56:49]),
    .cnt_a        (din[48:43]),
    .cnt_b        (din[42:37]),
    .n_div        (din[36:32]),
    .preset_en    (din[31]),
    .preset_band  (din[30:26]),
    .preset_fine  (din[25:18]),
    .preset_trim  (din[17:13]),
    .preset_gain  (din[12:9]),
    .preset_phase (din[8:0]),
    .band         (band),
    .fine         (fine),
    .trim         (trim),
    .inj_en       (inj_en),
    .sel_pg       (sel_pg),
    .dco_en       (dco_en),
    .bias_en      (bias_en),
    .locked       (locked),
    .lock_lost    (lock_lost),
    .phase_err    (phase_err),
    .phase_word   (phase_word),
    .state        (state)
  );

  assign dout = {band, fine, trim, inj_en, sel_pg, dco_en, bias_en, locked, lock_lost,
                 phase_err, phase_word, state};
  assign dout_high = dout[45:23];
  assign dout_low  = dout[22:0];

  // Keep what the logic used at each rising edge
  logic        logging;
  int unsigned cycle;
  logic [8:0]  seen_reference;
  logic [15:0] seen_level;
  logic        seen_tracking;
  logic        seen_bubble;
  logic [15:0] level_shown;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      logging <= 1'b0;
      cycle   <= 0;
    end else begin
      logging        <= 1'b1;
      cycle          <= logging ? cycle + 1 : 0;
      seen_reference <= dut.reference;
      seen_level     <= dut.level;
      seen_tracking  <= dut.tracking;
      seen_bubble    <= dut.bubble;
    end

  // Show the held code when the filter did not run
  assign level_shown = seen_tracking ? seen_level : dut.integral[23:8];

  // Log one line per reference cycle, mid-cycle
  initial $display("# ctrl columns: cycle state P R e fine fine_level band trim locked lock_lost bubble");

  always @(negedge clk)
    if (logging)
      $display("ctrl %0d %0d %0d %0d %0d %0d %.8f %0d %0d %0d %0d %0d",
               cycle, state, phase_word, seen_reference, phase_err, fine,
               real'(level_shown) / 256.0, band, trim, locked, lock_lost, seen_bubble);

endmodule
