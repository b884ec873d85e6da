// =============================================================================
// wake_sequencer_smoke.sv   Icarus smoke run of the wake sequencer
// =============================================================================

`timescale 1ns / 1ps

module wake_sequencer_smoke;

  localparam int READY_EDGE = 28;
  localparam int EDGES      = 40;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic lock_en;
  logic ready;

  int edges = 0;
  int lock_en_edge = 0;
  int ready_edge = 0;
  int errors = 0;

  wake_sequencer dut (.clk(clk), .rst_n(rst_n), .lock_en(lock_en), .ready(ready));

  always #15259 clk = ~clk;

  // Edge counts are taken after the design has settled on each edge.
  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      edges++;
      if (lock_en === 1'b1 && lock_en_edge == 0) lock_en_edge = edges;
      if (ready === 1'b1 && ready_edge == 0) ready_edge = edges;
    end
  end

  initial begin
    repeat (2) @(posedge clk);
    #7000 rst_n = 1'b1;
    repeat (EDGES) @(posedge clk);
    #2;

    if (lock_en_edge != 1) begin
      $display("FAIL lock_en rose on edge %0d, expected 1", lock_en_edge);
      errors++;
    end
    if (ready_edge != READY_EDGE) begin
      $display("FAIL ready rose on edge %0d, expected %0d", ready_edge, READY_EDGE);
      errors++;
    end
    if (dut.count !== 5'd28 || ready !== 1'b1) begin
      $display("FAIL count %0d and ready %b after %0d edges", dut.count, ready, EDGES);
      errors++;
    end

    // Clear mid-run and release again
    rst_n = 1'b0;
    #1;
    if (ready !== 1'b0 || lock_en !== 1'b0 || dut.count !== 5'd0) begin
      $display("FAIL clear left ready %b, lock_en %b, count %0d", ready, lock_en, dut.count);
      errors++;
    end

    if (errors == 0) $display("PASS wake_sequencer smoke: lock_en on edge 1, ready on edge %0d", READY_EDGE);
    else $fatal(1, "wake_sequencer smoke: %0d failures", errors);
    $finish;
  end

endmodule
