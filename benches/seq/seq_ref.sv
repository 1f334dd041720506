// =============================================================================
// seq_ref.sv  Cycle reference model of the sequencer state table
// =============================================================================

`timescale 1ns/1ps

module seq_ref
  import seq_pkg::*;
(
  input  logic  clk,
  input  logic  rst_n,
  input  logic  pd_req,
  output logic  sleep,
  output logic  footer_release,
  output logic  precharge,
  output logic  ready,
  output mode_t mode,
  output logic  request
);

  logic reset_stage_1;
  logic reset_stage_2;
  logic request_stage_1;

  // ---------------------------------------------------------------------------
  // Synchronisers and mode
  // ---------------------------------------------------------------------------

  // While the second reset stage is still low, the request stages and the
  // mode stay at their reset values. This includes the edge at which that
  // stage rises, because the flops behind it see the old value.
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_stage_1   <= 1'b0;
      reset_stage_2   <= 1'b0;
      request_stage_1 <= 1'b1;
      request         <= 1'b1;
      mode            <= RESET;
    end else if (!reset_stage_2) begin
      reset_stage_1   <= 1'b1;
      reset_stage_2   <= reset_stage_1;
    end else begin
      request_stage_1 <= pd_req;
      request         <= request_stage_1;
      case (mode)
        RESET:      mode <= WAKE;
        WAKE:       if (request) mode <= SLEEP;
                    else         mode <= ACTIVE;
        ACTIVE:     if (request) mode <= DRAIN_1;
        DRAIN_1:    mode <= DRAIN_2;
        DRAIN_2:    mode <= SLEEP;
        SLEEP:      mode <= POWER_DOWN;
        POWER_DOWN: if (!request) mode <= ACTIVE;
        default:    mode <= ILLEGAL;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  always @* begin
    case (mode)
      RESET:      {sleep, footer_release, precharge, ready} = 4'b1110;
      WAKE:       {sleep, footer_release, precharge, ready} = {request, 1'b1, request, ~request};
      ACTIVE:     {sleep, footer_release, precharge, ready} = 4'b0101;
      DRAIN_1:    {sleep, footer_release, precharge, ready} = 4'b0100;
      DRAIN_2:    {sleep, footer_release, precharge, ready} = 4'b0100;
      SLEEP:      {sleep, footer_release, precharge, ready} = 4'b1110;
      POWER_DOWN: {sleep, footer_release, precharge, ready} = {request, ~pd_req, request, ~request};
      default:    {sleep, footer_release, precharge, ready} = 4'bxxxx;
    endcase
  end

endmodule
