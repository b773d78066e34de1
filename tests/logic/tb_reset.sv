`timescale 1ps/1ps
// Reset test for Icarus

module tb_reset;

  logic              clk = 1'b0;
  logic              rst_n;
  logic              preset_en = 1'b0;
  logic [4:0]        band;
  logic [7:0]        fine;
  logic [4:0]        trim;
  logic              inj_en, sel_pg, dco_en, bias_en, locked, lock_lost;
  logic signed [9:0] phase_err;
  logic [8:0]        phase_word;
  logic [2:0]        state;
  logic [45:0]       outputs;

  int unknown = 0;
  int looks = 0;

  cicla_ctrl dut (
    .clk (clk), .rst_n (rst_n), .tdc_q (8'h3C), .cnt_a (6'd21), .cnt_b (6'd22),
    .n_div (5'd16), .preset_en (preset_en), .preset_band (5'd7), .preset_fine (8'd93),
    .preset_trim (5'd12), .preset_gain (4'd5), .preset_phase (9'd24),
    .band (band), .fine (fine), .trim (trim), .inj_en (inj_en), .sel_pg (sel_pg),
    .dco_en (dco_en), .bias_en (bias_en), .locked (locked), .lock_lost (lock_lost),
    .phase_err (phase_err), .phase_word (phase_word), .state (state)
  );

  assign outputs = {band, fine, trim, inj_en, sel_pg, dco_en, bias_en, locked, lock_lost,
                    phase_err, phase_word, state};

  always #2000 clk = ~clk;

  // Count output bits that are x or z
  task automatic look(input string when);
    int count;
    count = 0;
    for (int k = 0; k < $bits(outputs); k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
    looks++;
    unknown += count;
    $display("# preset_en %b, %s: %0d unknown of %0d output bits (outputs %b)",
             preset_en, when, count, $bits(outputs), outputs);
  endtask

  initial begin
    for (int run = 0; run < 2; run++) begin
      preset_en = run[0];
      #1000 rst_n = 1'b0;
      #500 look("reset asserted, before any clock edge");
      repeat (3) @(posedge clk);
      #100 look("reset held for three clock edges");
      @(negedge clk) rst_n = 1'b1;
      @(posedge clk);
      #100 look("first edge after release");
      repeat (10) @(posedge clk);
      #100 look("ten edges later");
      rst_n = 1'bx;
      #1000;
    end

    $display("reset_unknown_bits = %0d", unknown);
    if (unknown != 0 || looks != 8) $fatal(1, "reset test failed");
    $display("PASS tb_reset");
    $finish;
  end

endmodule
