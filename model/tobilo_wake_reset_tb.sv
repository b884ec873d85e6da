// =============================================================================
// tobilo_wake_reset_tb.sv   Reset test of the sequencer and wake model
// =============================================================================

`timescale 1ns / 1ps

module tobilo_wake_reset_tb;

  localparam realtime LOCK_PERIOD = 1.0e9 / 32768.0;
  localparam int      PRINT_LIMIT = 40;

  // Every input starts at X.
  logic clk, rst_n;
  logic en, lock;
  wire  lock_en, ready_int;
  wire  lock_aon, en_sync, run, lock_g, ready;

  wake_sequencer sequencer (.clk(clk), .rst_n(rst_n), .lock_en(lock_en), .ready(ready_int));

  tobilo_wake wake (.*);

  int samples, unknown_outputs;

  // ---------------------------------------------------------------------------
  // Samples
  // ---------------------------------------------------------------------------

  task automatic sample(string step, string name, logic value);
    samples++;
    if ($isunknown(value)) begin
      unknown_outputs++;
      if (unknown_outputs <= PRINT_LIMIT)
        $display("UNKNOWN %10.3f us  %s: %s is %b", $realtime / 1.0e3, step, name, value);
    end
  endtask

  task automatic sample_sequencer(string step);
    #(1.0);
    sample(step, "wake_sequencer lock_en", lock_en);
    sample(step, "wake_sequencer ready", ready_int);
  endtask

  task automatic sample_wake(string step);
    #(1.0);
    sample(step, "LOCK_AON", lock_aon);
    sample(step, "EN_SYNC", en_sync);
    sample(step, "RUN", run);
    sample(step, "LOCK_G", lock_g);
    sample(step, "READY", ready);
  endtask

  task automatic clock_sequencer(int edges);
    repeat (edges) begin
      #(LOCK_PERIOD / 2) clk = 1'b1;
      sample_sequencer("clock running after reset");
      #(LOCK_PERIOD / 2) clk = 1'b0;
    end
  endtask

  task automatic clock_wake(int edges, string step);
    repeat (edges) begin
      #(LOCK_PERIOD / 2) lock = 1'b1;
      sample_wake(step);
      #(LOCK_PERIOD / 2) lock = 1'b0;
    end
  endtask

  initial begin

    // -------------------------------------------------------------------------
    // Sequencer alone
    // -------------------------------------------------------------------------

    // Reset with the clock at X, then held low, then X edges under reset
    #(10.0) rst_n = 1'b0;
    sample_sequencer("reset, clock at X");
    clk = 1'b0;
    sample_sequencer("reset, clock low");
    clk = 1'b1;
    sample_sequencer("reset, clock from low to high");
    clk = 1'bx;
    sample_sequencer("reset, clock from high to X");
    clk = 1'b0;

    // Released and counted past READY
    #(10.0) rst_n = 1'b1;
    sample_sequencer("released, clock stopped");
    clock_sequencer(40);

    // Reset mid-count with the clock stopped high
    clk = 1'b0;
    #(10.0) rst_n = 1'b0;
    #(10.0) rst_n = 1'b1;
    clock_sequencer(12);
    clk = 1'b1;
    #(100.0) rst_n = 1'b0;
    sample_sequencer("reset mid-count, clock stopped high");

    // Reset at X with the clock running, then asserted
    rst_n = 1'b1;
    clk = 1'b0;
    clock_sequencer(5);
    rst_n = 1'bx;
    repeat (3) begin
      #(LOCK_PERIOD / 2) clk = 1'b1;
      #(LOCK_PERIOD / 2) clk = 1'b0;
    end
    rst_n = 1'b0;
    sample_sequencer("reset from X, clock stopped low");
    clk = 1'bx;
    sample_sequencer("reset, clock to X");

    // -------------------------------------------------------------------------
    // Wake model
    // -------------------------------------------------------------------------

    // EN and LOCK at X, then LOCK running with EN still at X, then EN low
    #(LOCK_PERIOD);
    lock = 1'b0;
    repeat (2) begin
      #(LOCK_PERIOD / 2) lock = 1'b1;
      #(LOCK_PERIOD / 2) lock = 1'b0;
    end
    lock = 1'bx;
    #(LOCK_PERIOD / 4) en = 1'b0;
    sample_wake("EN low, LOCK at X");
    lock = 1'b0;
    sample_wake("EN low, LOCK stopped low");
    clock_wake(3, "EN low, LOCK running");

    // Whole wake-up, past READY
    #(LOCK_PERIOD / 4) en = 1'b1;
    sample_wake("EN high, before the first lock edge");
    clock_wake(34, "EN high, LOCK running");

    // EN low with LOCK stopped high, long enough for VDDD to be lost, then EN
    // high with LOCK stopped low, so the sequencer keeps its unknown state
    lock = 1'b1;
    #(LOCK_PERIOD / 4) en = 1'b0;
    sample_wake("EN low, LOCK stopped high");
    #(10.0e3) lock = 1'b0;
    sample_wake("EN low, LOCK stopped low");
    #(LOCK_PERIOD) en = 1'b1;
    sample_wake("EN high, LOCK stopped low, sequencer unknown");
    #(3 * LOCK_PERIOD);
    sample_wake("EN high, LOCK stopped low for three lock periods");
    clock_wake(34, "EN high, LOCK running again");

    $display("%0d samples, %0d unknown", samples, unknown_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
