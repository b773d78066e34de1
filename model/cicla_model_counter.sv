// CICLA cycle counter model

module cicla_model_counter
  import cicla_model_pkg::*;
(
  input  logic        step,
  input  logic        cycle_start,
  input  logic        ref_clk,
  input  real         dco_phase,
  input  real         pg_phase,
  input  real         sample_phase,
  input  logic        sel_pg,
  input  logic        count_en,
  input  logic        count_clear,
  output logic [5:0]  cnt_a,
  output logic [5:0]  cnt_b,
  output logic [10:0] cnt,
  output logic        cnt_ovf,
  output real         count_phase
);

  localparam int MAX_SYNC        = 8;
  localparam int OUTPUT_DELAY_PS = 50;
  localparam int MAX_EDGES       = 1000;

  string  folder;
  int     sync_cycles;
  logic   gate [MAX_SYNC];
  logic   selected;
  logic   gate_input;
  logic   clear_input;
  longint last_edge;
  int     count;
  logic   overflow;
  int     count_at_edge;
  longint floor_at_edge;

  // Read the synchroniser depth
  initial begin
    int  fd;
    real value;
    if (!$value$plusargs("params=%s", folder)) $fatal(1, "no +params=FOLDER given");
    fd = open_params(folder, "counter");
    value = read_scalar(fd, "counter", "sync_cycles");
    close_params(fd, "counter");
    sync_cycles = int'(value);
    if (real'(sync_cycles) != value || sync_cycles < 1 || sync_cycles > MAX_SYNC)
      $fatal(1, "counter parameters: sync_cycles is %g", value);
    for (int k = 0; k < MAX_SYNC; k++) gate[k] = 1'b0;
    selected      = 1'b0;
    gate_input    = 1'b0;
    clear_input   = 1'b0;
    last_edge     = 0;
    count         = 0;
    overflow      = 1'b0;
    count_at_edge = 0;
    floor_at_edge = 0;
    cnt_a         = 6'd0;
    cnt_b         = 6'd0;
    count_phase   = 0.0;
  end

  // Count the rising edges of the counted clock since the last step, 2 ps
  // after it, once both oscillators have moved to it. Each edge counts when
  // the last synchroniser flop was set before it. The mux's runt pulse at a
  // change of sel_pg is not modelled, since the logic discards those cycles.
  always @(step) begin
    longint edge_now;
    #2;
    edge_now = longint'($floor(selected ? pg_phase : dco_phase));
    // Stop on a phase that ran away or is not a number, which would otherwise hang the loop
    if (!(edge_now - last_edge >= 0 && edge_now - last_edge <= MAX_EDGES))
      $fatal(1, "counter: the counted clock moved %0d edges in one step", edge_now - last_edge);
    for (longint e = last_edge; e < edge_now; e++) begin
      if (gate[sync_cycles - 1]) begin
        count = count + 1;
        if (count >= 2048) begin
          count = count - 2048;
          overflow = 1'b1;
        end
      end
      for (int k = MAX_SYNC - 1; k > 0; k--) gate[k] = gate[k - 1];
      gate[0] = gate_input;
    end

    // Clear asynchronously while high
    if (clear_input || count_clear) begin
      count = 0;
      overflow = 1'b0;
    end

    // Take the controls that hold until the next step
    selected   = sel_pg;
    gate_input = count_en;
    clear_input = count_clear;
    last_edge  = longint'($floor(selected ? pg_phase : dco_phase));

    if (cycle_start) begin
      count_at_edge = count;
      floor_at_edge = longint'($floor(pg_phase));
    end
    cnt     <= 11'(count);
    cnt_ovf <= overflow;
  end

  // Form the two copies from the count at the sampled reference edge. The
  // fall copy steps at the PG's phase 4 and the rise copy at its phase 0, one
  // count ahead, and both reach the logic after the reference's falling edge.
  always @(negedge ref_clk) begin
    int  count_at_reference;
    real fraction;
    #(OUTPUT_DELAY_PS);
    count_at_reference = count_at_edge + int'(longint'($floor(sample_phase)) - floor_at_edge);
    fraction = sample_phase - $floor(sample_phase);
    cnt_a = 6'(count_at_reference + ((fraction >= 0.5) ? 1 : 0));
    cnt_b = 6'(count_at_reference + 1);
    count_phase = real'(count_at_reference) + fraction;
  end

endmodule
