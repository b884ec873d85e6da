// =============================================================================
// tobilo_wake.sv   Wake-up path of the always-on cell and sequencer
// =============================================================================

`timescale 1ns / 1ps

module tobilo_wake #(
  parameter realtime CLEAR_RELEASE = 40.0,
  parameter realtime RAIL_LOSS     = 1000.0
) (
  input  logic en,
  input  logic lock,
  output logic lock_aon,
  output logic en_sync,
  output logic run,
  output logic lock_g,
  output logic ready
);

  logic       clear_n;
  logic       master1, slave1, master2;
  logic       vddd;
  logic       lg_en;
  logic       ready_int;

  // ---------------------------------------------------------------------------
  // Enable, clear and gated lock clock
  // ---------------------------------------------------------------------------

  // The clear follows EN down at once and up late. When EN rises while LOCK is
  // high, LOCK_AON rises with it, and the late release keeps that edge out of
  // the synchroniser.
  assign #(CLEAR_RELEASE, 0) clear_n = en;

  assign lock_aon = lock & en;

  // ---------------------------------------------------------------------------
  // EN synchroniser, F1 with D tied high and F2 on its output
  // ---------------------------------------------------------------------------

  // Master latches are open while LOCK_AON is low, slaves while it is high,
  // and all four are held clear by level while clear_n is low.
  always_latch
    if (!clear_n) begin
      master1 <= 1'b0;
      master2 <= 1'b0;
    end else if (!lock_aon) begin
      master1 <= 1'b1;
      master2 <= slave1;
    end

  always_latch
    if (!clear_n) begin
      slave1  <= 1'b0;
      en_sync <= 1'b0;
    end else if (lock_aon) begin
      slave1  <= master1;
      en_sync <= master2;
    end

  // ---------------------------------------------------------------------------
  // Sequencer on VDDD
  // ---------------------------------------------------------------------------

  wake_sequencer sequencer (
    .clk     (lock_aon),
    .rst_n   (en_sync),
    .lock_en (lg_en),
    .ready   (ready_int)
  );

  // The headers cut VDDD while EN is low and nothing holds the rail, so the
  // sequencer's flops are taken as lost RAIL_LOSS after EN falls and power up
  // in any state. The rail really decays far more slowly; by RAIL_LOSS the
  // clear through EN_SYNC has long acted.
  assign #(0, RAIL_LOSS) vddd = en;

  always @(vddd)
    if (vddd !== 1'b1) begin
      force sequencer.count   = 'x;
      force sequencer.lock_en = 1'bx;
      force sequencer.ready   = 1'bx;
    end else begin
      release sequencer.count;
      release sequencer.lock_en;
      release sequencer.ready;
    end

  // ---------------------------------------------------------------------------
  // Isolation by the synchronised enable
  // ---------------------------------------------------------------------------

  assign ready  = ready_int & en_sync;
  assign run    = lg_en & en_sync;
  assign lock_g = lock_aon & run;

endmodule
