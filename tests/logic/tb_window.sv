`timescale 1ps/1ps
// Gated count window timing

module tb_window;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        free = 1'b0;
  logic        start = 1'b0;
  logic [6:0]  cycles = 7'd32;
  logic [10:0] cnt = 11'd0;
  logic        cnt_ovf = 1'b0;
  logic        count_en, count_clear, ready, captured;
  logic [11:0] count;

  int checks = 0;
  int failures = 0;
  int edge_number = 0;

  cicla_window dut (
    .clk (clk), .rst_n (rst_n), .free (free), .start (start), .cycles (cycles), .cnt (cnt),
    .cnt_ovf (cnt_ovf), .count_en (count_en), .count_clear (count_clear), .ready (ready),
    .captured (captured), .count (count)
  );

  always #2000 clk = ~clk;

  // Number the rising edges and show the last edge's number on cnt, so the
  // captured count tells the edge that sampled it (one more)
  always @(posedge clk) begin
    edge_number <= edge_number + 1;
    #100 cnt = 11'(edge_number + 1000);
  end

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 20) $display("FAIL %s", what);
    end
  endtask

  // Run windows back to back from edge 0 and check every cycle k
  task automatic windows(input int m, input int count_of, input bit overflow);
    int first;
    @(negedge clk);
    cycles = 7'(m);
    cnt_ovf = overflow;
    start = 1'b1;
    @(posedge clk);
    #1 first = edge_number;
    for (int w = 0; w < count_of; w++)
      for (int k = 0; k < m + 4; k++) begin
        if (w == count_of - 1 && k == m + 3) start = 1'b0;
        // Change the window length mid-window, which must not matter
        if (k == 5) cycles = 7'(m == 32 ? 64 : 32);
        if (k == 6) cycles = 7'(m);
        #199;
        check(count_en == (k < m), $sformatf("M %0d window %0d cycle %0d: count_en %b", m, w, k,
                                             count_en));
        check(count_clear == (k == m + 3), $sformatf("M %0d window %0d cycle %0d: count_clear %b",
                                                     m, w, k, count_clear));
        check(ready == (k == m + 3), $sformatf("M %0d window %0d cycle %0d: ready %b", m, w, k,
                                               ready));
        check(captured == (k == m + 2), $sformatf("M %0d window %0d cycle %0d: captured %b", m,
                                                  w, k, captured));
        if (k == m + 2)
          check(count == (overflow ? 12'hFFF : 12'(first + w * (m + 4) + m + 2 - 1 + 1000)),
                $sformatf("M %0d window %0d: count %0d, sampled from edge %0d", m, w, count,
                          int'(count) - 1000 + 1));
        @(posedge clk);
      end
    #200 check(!count_en && count_clear && ready, "window did not stop");
  endtask

  initial begin
    #5000;
    check(!count_en && count_clear && ready && !captured, "reset values");
    rst_n = 1'b1;

    for (int i = 0; i < 3; i++) begin
      int m;
      m = i == 0 ? 32 : (i == 1 ? 43 : 64);
      $display("# three windows of %0d cycles", m);
      windows(m, 3, 1'b0);
    end

    $display("# an overflowed count reads as too fast");
    windows(37, 1, 1'b1);
    cnt_ovf = 1'b0;

    $display("# free running in PHASE and LOCKED");
    @(negedge clk) free = 1'b1;
    repeat (3) @(posedge clk);
    #200 check(count_en && !count_clear && !captured, "free running");
    @(negedge clk) free = 1'b0;
    @(posedge clk);
    #200 check(!count_en && count_clear && ready, "held clear after free running");

    $display("# %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "window test failed");
    $display("PASS tb_window");
    $finish;
  end

endmodule
