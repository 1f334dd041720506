// =============================================================================
// seq_reset_tb.sv  Unknown-value test of the sequencer reset
// =============================================================================

`timescale 1ns/1ps

module seq_reset_tb;

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------

  localparam realtime PERIOD         = 20.0;
  localparam realtime GUARD          = 0.05;
  localparam realtime CLOCK_START    = 10.0;
  localparam realtime RESET_RELEASE  = 70.3;
  localparam int      CYCLES         = 20;
  localparam int      REPORTED       = 20;

  // ---------------------------------------------------------------------------
  // Two copies, one with pd_req low and one with pd_req high
  // ---------------------------------------------------------------------------

  logic clk;
  logic rst_n;
  logic pd_req_low;
  logic pd_req_high;

  logic sleep_low,  release_low,  precharge_low,  ready_low;
  logic sleep_high, release_high, precharge_high, ready_high;

  sram_seq dut_low (
    .clk        (clk),
    .rst_n      (rst_n),
    .pd_req     (pd_req_low),
    .sleep      (sleep_low),
    .\release   (release_low),
    .precharge  (precharge_low),
    .ready      (ready_low)
  );

  sram_seq dut_high (
    .clk        (clk),
    .rst_n      (rst_n),
    .pd_req     (pd_req_high),
    .sleep      (sleep_high),
    .\release   (release_high),
    .precharge  (precharge_high),
    .ready      (ready_high)
  );

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int unknowns = 0;
  int checks   = 0;

  task automatic expect_known(input int level, input string name,
                              input logic [3:0] value, input int width);
    string text;
    checks++;
    if ($isunknown(value)) begin
      unknowns++;
      text = "";
      for (int index = width - 1; index >= 0; index--)
        text = $sformatf("%s%b", text, value[index]);
      if (unknowns <= REPORTED)
        $display("SEQ_UNKNOWN time=%0.3f pd_req=%0d signal=%s value=%s",
                 $realtime, level, name, text);
    end
  endtask

  task automatic check_all();
    expect_known(0, "sleep",     sleep_low,          1);
    expect_known(0, "release",   release_low,        1);
    expect_known(0, "precharge", precharge_low,      1);
    expect_known(0, "ready",     ready_low,          1);
    expect_known(0, "state",     dut_low.state,      4);
    expect_known(0, "req",       dut_low.req,        1);
    expect_known(0, "pd_meta",   dut_low.pd_meta,    1);
    expect_known(0, "rst_sync",  dut_low.rst_sync,   1);
    expect_known(0, "rst_meta",  dut_low.rst_meta,   1);

    expect_known(1, "sleep",     sleep_high,         1);
    expect_known(1, "release",   release_high,       1);
    expect_known(1, "precharge", precharge_high,     1);
    expect_known(1, "ready",     ready_high,         1);
    expect_known(1, "state",     dut_high.state,     4);
    expect_known(1, "req",       dut_high.req,       1);
    expect_known(1, "pd_meta",   dut_high.pd_meta,   1);
    expect_known(1, "rst_sync",  dut_high.rst_sync,  1);
    expect_known(1, "rst_meta",  dut_high.rst_meta,  1);
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // The inputs are driven by assignments at time 0, not by declaration
  // initialisers, so rst_n makes an x-to-0 transition that the asynchronous
  // resets see. An initialiser makes no event, and the flops would stay
  // unknown until the first clock edge.
  initial begin
    clk         = 1'b0;
    rst_n       = 1'b0;
    pd_req_low  = 1'b0;
    pd_req_high = 1'b1;
  end

  initial begin
    #(CLOCK_START);
    forever #(PERIOD / 2) clk = ~clk;
  end

  initial #(RESET_RELEASE) rst_n = 1'b1;

  // reset asserted, clock still stopped, then either side of every edge
  initial begin
    #(1.0);
    check_all();
    #(CLOCK_START + PERIOD / 2 - GUARD - 1.0);
    repeat (CYCLES) begin
      check_all();
      #(2 * GUARD);
      check_all();
      #(PERIOD - 2 * GUARD);
    end
    $display("SEQ_RESET unknowns=%0d checks=%0d", unknowns, checks);
    $finish(0);
  end

endmodule
