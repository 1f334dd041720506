// =============================================================================
// sram_seq.sv  Power-mode sequencer of the retention SRAM
// =============================================================================

module sram_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic pd_req,
  output logic sleep,
  output logic \release ,
  output logic precharge,
  output logic ready
);

  // ---------------------------------------------------------------------------
  // State codes
  // ---------------------------------------------------------------------------

  // The codes are picked so that, for every transition, each output changes at
  // most once while the state flops switch one after another. Bit 3 is set in
  // Power-down alone, so RELEASE is decoded from a single flop.
  localparam logic [3:0] RESET      = 4'b0000;
  localparam logic [3:0] WAKE       = 4'b0001;
  localparam logic [3:0] ACTIVE     = 4'b0011;
  localparam logic [3:0] DRAIN_1    = 4'b0010;
  localparam logic [3:0] DRAIN_2    = 4'b0110;
  localparam logic [3:0] SLEEP      = 4'b0100;
  localparam logic [3:0] POWER_DOWN = 4'b1001;

  logic       rst_meta;
  logic       rst_sync;
  logic       pd_meta;
  logic       req;
  logic [3:0] state;
  logic [3:0] state_next;

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta <= 1'b0;
      rst_sync <= 1'b0;
    end else begin
      rst_meta <= 1'b1;
      rst_sync <= rst_meta;
    end
  end

  // ---------------------------------------------------------------------------
  // Request synchroniser
  // ---------------------------------------------------------------------------

  // Both stages reset to the request, so leaving reset never pulses ready.
  always_ff @(posedge clk or negedge rst_sync) begin
    if (!rst_sync) begin
      pd_meta <= 1'b1;
      req     <= 1'b1;
    end else begin
      pd_meta <= pd_req;
      req     <= pd_meta;
    end
  end

  // ---------------------------------------------------------------------------
  // State register
  // ---------------------------------------------------------------------------

  always_comb begin
    case (state)
      RESET:      state_next = WAKE;
      WAKE:       state_next = req ? SLEEP : ACTIVE;
      ACTIVE:     state_next = req ? DRAIN_1 : ACTIVE;
      DRAIN_1:    state_next = DRAIN_2;
      DRAIN_2:    state_next = SLEEP;
      SLEEP:      state_next = POWER_DOWN;
      POWER_DOWN: state_next = req ? POWER_DOWN : ACTIVE;
      default:    state_next = RESET;
    endcase
  end

  always_ff @(posedge clk or negedge rst_sync) begin
    if (!rst_sync) state <= RESET;
    else           state <= state_next;
  end

  // ---------------------------------------------------------------------------
  // Output decode
  // ---------------------------------------------------------------------------

  // Keep these two-term forms. They match the state table on every listed
  // code and hold no static hazard, so sleep and ready cannot glitch while
  // req or a state bit switches.
  assign sleep     = ~state[1] & (req | ~state[0]);
  assign precharge = ~state[1] & (req | ~state[0]);
  assign ready     = state[0] & (state[1] | ~req);

  // The only path from an input to an output. RELEASE must rise as soon as
  // pd_req falls, ahead of the synchroniser. The port is an escaped name
  // because release is a Verilog keyword.
  assign \release  = ~(state[3] & pd_req);

endmodule
