// =============================================================================
// wake_sequencer.sv   Lock-cycle counter that raises READY after wake-up
// =============================================================================

module wake_sequencer (
  input  logic clk,
  input  logic rst_n,
  output logic lock_en,
  output logic ready
);

  localparam logic [4:0] READY_COUNT = 5'd28;

  logic [4:0] count;

  // The counter holds at READY_COUNT, so the flops stop toggling once ready.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count   <= '0;
      lock_en <= 1'b0;
      ready   <= 1'b0;
    end else begin
      lock_en <= 1'b1;
      if (count != READY_COUNT)
        count <= count + 5'd1;
      if (count == READY_COUNT - 5'd1)
        ready <= 1'b1;
    end
  end

endmodule
