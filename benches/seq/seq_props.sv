// =============================================================================
// seq_props.sv  Formal properties of the sequencer's Wake state
// =============================================================================

module seq_props (
  input logic       clk,
  input logic       rst_n,
  input logic [3:0] state,
  input logic       req
);

  localparam logic [3:0] WAKE       = 4'b0001;
  localparam logic [3:0] ACTIVE     = 4'b0011;
  localparam logic [3:0] POWER_DOWN = 4'b1001;

  // The flops start from any value, so every property is judged only after
  // rst_n has been low once.
  logic reset_seen = 1'b0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_seen <= 1'b1;
    else        reset_seen <= reset_seen;

  // Wake is always entered with req high, so its arc to Active is never taken
  always_comb
    if (reset_seen && state == WAKE)
      assert (req);

  // reachability, so that the proof is not vacuous
  always_comb begin
    cover (reset_seen && state == WAKE);
    cover (reset_seen && state == POWER_DOWN && !req);
    cover (reset_seen && state == ACTIVE);
  end

endmodule

bind sram_seq seq_props wake_props (
  .clk   (clk),
  .rst_n (rst_n),
  .state (state),
  .req   (req)
);
