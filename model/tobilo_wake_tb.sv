// =============================================================================
// tobilo_wake_tb.sv   Self-checking testbench of the wake-up path
// =============================================================================

`timescale 1ns / 1ps

module tobilo_wake_tb;

  // ---------------------------------------------------------------------------
  // Rules
  // ---------------------------------------------------------------------------

  localparam realtime LOCK_PERIOD  = 1.0e9 / 32768.0;
  localparam int      SYNC_EDGES   = 2;
  localparam int      RUN_EDGES    = SYNC_EDGES + 1;
  localparam int      COUNT_EDGES  = 28;
  localparam int      READY_EDGES  = SYNC_EDGES + COUNT_EDGES;
  localparam realtime READY_LIMIT  = 916.0e3;
  localparam realtime SETTLE_TIME  = 700.0e3;
  localparam int      WAKES        = 6;

  // Checks run this long after each event, once the model has settled.
  localparam realtime SETTLE       = 1.0;
  localparam int      PRINT_LIMIT  = 40;
  localparam realtime TIME_LIMIT   = 50.0e6;

  logic en   = 1'b0;
  logic lock = 1'b0;
  logic lock_running = 1'b1;
  wire  lock_aon, en_sync, run, lock_g, ready;

  tobilo_wake dut (.*);

  // ---------------------------------------------------------------------------
  // Lock clock, 32.768 kHz, stopped at its present level on request
  // ---------------------------------------------------------------------------

  always begin
    #(LOCK_PERIOD / 2);
    if (lock_running) lock = ~lock;
  end

  // ---------------------------------------------------------------------------
  // Reference: LOCK rising edges seen since EN rose
  // ---------------------------------------------------------------------------

  string   case_name = "idle";
  int      edges;
  int      sync_edge, run_edge;
  realtime en_rise, lock_g_rise;
  bit      lock_g_started;
  bit      lock_stopped;
  int      checks, failures, wakes;

  always @(posedge lock)
    if (en === 1'b1) edges++;

  always @(en) begin
    edges = 0;
    sync_edge = 0;
    run_edge = 0;
    lock_g_started = 1'b0;
    if (en === 1'b1) begin
      en_rise = $realtime;
      lock_stopped = !lock_running;
    end
  end

  function automatic logic after_edges(int count);
    return en === 1'b1 && edges >= count;
  endfunction

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  task automatic check(bit pass, string rule, string seen);
    checks++;
    if (!pass) begin
      failures++;
      if (failures <= PRINT_LIMIT)
        $display("FAIL %10.3f us  %-20s %s: %s", $realtime / 1.0e3, case_name, rule, seen);
    end
  endtask

  task automatic compare;
    if (en !== 1'b1)
      check(ready === 1'b0, "READY low with EN low", $sformatf("READY %b", ready));
    else
      check(ready === after_edges(READY_EDGES), "READY on lock count",
            $sformatf("READY %b after %0d lock edges", ready, edges));
    check(en_sync === after_edges(SYNC_EDGES), "EN_SYNC on second edge",
          $sformatf("EN_SYNC %b after %0d lock edges, EN %b", en_sync, edges, en));
    check(run === after_edges(RUN_EDGES), "RUN after EN_SYNC",
          $sformatf("RUN %b after %0d lock edges, EN %b", run, edges, en));
    check(lock_g === (lock & after_edges(RUN_EDGES)), "LOCK_G gated by RUN",
          $sformatf("LOCK_G %b with LOCK %b, RUN %b", lock_g, lock, run));
    check(lock_aon === (lock & en), "LOCK_AON gated by EN",
          $sformatf("LOCK_AON %b with LOCK %b, EN %b", lock_aon, lock, en));
  endtask

  always @(en or lock or lock_aon or en_sync or run or lock_g or ready) begin
    #(SETTLE);
    compare();
  end

  always @(posedge en_sync) begin
    #(SETTLE);
    sync_edge = edges;
  end

  always @(posedge run) begin
    #(SETTLE);
    run_edge = edges;
  end

  // Once READY is set the count holds, so the sequencer's flops stop toggling.
  always @(posedge lock) begin
    logic [4:0] count_before;
    logic       ready_before;
    count_before = dut.sequencer.count;
    ready_before = ready;
    #(SETTLE);
    if (ready_before === 1'b1 && ready === 1'b1)
      check(dut.sequencer.count === count_before, "count held after READY",
            $sformatf("count %0d, was %0d", dut.sequencer.count, count_before));
  end

  always @(posedge lock_g)
    if (!lock_g_started) begin
      lock_g_started = 1'b1;
      lock_g_rise = $realtime;
    end

  // Timing of READY against EN, EN_SYNC and the start of LOCK_G
  always @(posedge ready) begin
    #(SETTLE);
    wakes++;
    check(edges - sync_edge == COUNT_EDGES, "READY 28 edges after EN_SYNC",
          $sformatf("READY on lock edge %0d, EN_SYNC on %0d", edges, sync_edge));
    if (!lock_stopped)
      check($realtime - en_rise <= READY_LIMIT + SETTLE, "READY within 916 us",
            $sformatf("READY %0.1f us after EN", ($realtime - en_rise) / 1.0e3));
    if (lock_g_started)
      check($realtime - lock_g_rise >= SETTLE_TIME, "LOCK_G 700 us before READY",
            $sformatf("LOCK_G started %0.1f us before READY", ($realtime - lock_g_rise) / 1.0e3));
    else
      check(1'b0, "LOCK_G 700 us before READY", "LOCK_G never ran");
    $display("     %10.3f us  %-20s EN_SYNC on lock edge %0d, RUN on %0d, READY on %0d, %0.1f us after EN",
             $realtime / 1.0e3, case_name, sync_edge, run_edge, edges, ($realtime - en_rise) / 1.0e3);
  end

  // ---------------------------------------------------------------------------
  // Stimulus steps
  // ---------------------------------------------------------------------------

  task automatic start_case(string name);
    case_name = name;
  endtask

  // EN moves this long after the next LOCK rising edge, or before the one
  // after it when negative. Every EN edge stays clear of the 40 ns clear
  // release, which the reference does not model.
  task automatic en_at(logic level, realtime offset);
    @(posedge lock);
    #(offset >= 0 ? offset : LOCK_PERIOD + offset);
    en = level;
  endtask

  task automatic stop_lock(logic level);
    if (level) @(posedge lock);
    else       @(negedge lock);
    #(LOCK_PERIOD / 4);
    lock_running = 1'b0;
    lock_stopped = 1'b1;
  endtask

  task automatic restart_lock;
    lock_running = 1'b1;
  endtask

  // Nothing may move while LOCK is stopped, the count inside the sequencer included.
  task automatic hold(int periods);
    logic [4:0] state_before, count_before;
    #(SETTLE);
    state_before = {lock_aon, en_sync, run, lock_g, ready};
    count_before = dut.sequencer.count;
    #(periods * LOCK_PERIOD);
    check({lock_aon, en_sync, run, lock_g, ready} === state_before, "no change without LOCK",
          $sformatf("LOCK_AON EN_SYNC RUN LOCK_G READY %b, were %b", {lock_aon, en_sync, run, lock_g, ready},
                    state_before));
    if (en === 1'b1)
      check(dut.sequencer.count === count_before, "no count without LOCK",
            $sformatf("count %0d, was %0d", dut.sequencer.count, count_before));
    compare();
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    // Cold start with the sequencer unknown, EN rising while LOCK is high
    start_case("cold_start");
    repeat (3) @(posedge lock);
    en_at(1'b1, 5000.0);
    repeat (READY_EDGES) @(posedge lock);
    #(50000.0);

    // EN falls 50 us after READY and rises 200 ns after a lock edge, the
    // latest phase and the longest wake-up
    start_case("en_low_after_ready");
    en = 1'b0;
    #(100.0e3);
    en_at(1'b1, 200.0);
    repeat (READY_EDGES + 4) @(posedge lock);

    // EN falls 3 us after the 14th edge and rises 200 ns before a lock
    // edge, the shortest wake-up
    start_case("en_low_mid_count");
    en_at(1'b0, 20000.0);
    repeat (2) @(posedge lock);
    en_at(1'b1, -200.0);
    repeat (13) @(posedge lock);
    en_at(1'b0, 3000.0);
    #(3 * LOCK_PERIOD);
    en_at(1'b1, -200.0);
    repeat (READY_EDGES + 4) @(posedge lock);

    // Glitches: 5 us after READY, 20 us across a lock edge mid-count, and
    // 100 ns while the synchroniser runs
    start_case("en_glitch");
    @(posedge lock);
    #(2000.0);
    en = 1'b0;
    #(5000.0);
    en = 1'b1;
    repeat (10) @(posedge lock);
    #(LOCK_PERIOD - 10000.0);
    en = 1'b0;
    #(20000.0);
    en = 1'b1;
    @(posedge lock);
    #(20000.0);
    en = 1'b0;
    #(100.0);
    en = 1'b1;
    repeat (READY_EDGES + 4) @(posedge lock);

    // EN rises with LOCK stopped low, LOCK stops high after the first edge
    // and after the 11th, low after the 21st and high after READY, and EN
    // falls and rises again with LOCK stopped high
    start_case("lock_stopped");
    en_at(1'b0, 20000.0);
    stop_lock(1'b0);
    #(2 * LOCK_PERIOD);
    en = 1'b1;
    hold(40);
    restart_lock();
    stop_lock(1'b1);
    hold(5);
    restart_lock();
    repeat (9) @(posedge lock);
    stop_lock(1'b1);
    hold(10);
    restart_lock();
    repeat (10) @(posedge lock);
    stop_lock(1'b0);
    hold(5);
    restart_lock();
    repeat (READY_EDGES - 21 + 4) @(posedge lock);
    stop_lock(1'b1);
    hold(5);
    en = 1'b0;
    hold(2);
    en = 1'b1;
    hold(3);
    restart_lock();
    repeat (READY_EDGES + 4) @(posedge lock);

    // The cases raise READY six times; fewer means a case lost its way.
    start_case("end");
    check(wakes == WAKES, "every case woke", $sformatf("%0d wake-ups, expected %0d", wakes, WAKES));
    $display("%0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "sequencer bench: still running at %0.1f ms of simulated time", TIME_LIMIT / 1.0e6);
  end

endmodule
