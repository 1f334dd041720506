// =============================================================================
// seq_tb.sv  Self-checking testbench of the sequencer RTL
// =============================================================================

`timescale 1ns/1ps

module seq_tb;
  import seq_pkg::*;

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------

  // Every input changes on a 0.1 ns grid between two rising edges, and the
  // checks sit 0.05 ns either side of each edge and 0.02 ns after each input
  // change. No sample then shares a time step with an input or a clock edge,
  // so the result does not depend on the simulator's event order.
  localparam realtime PERIOD        = 20.0;
  localparam realtime STEP          = 0.1;
  localparam int      STEPS         = 200;
  localparam realtime GUARD         = 0.05;
  localparam realtime SETTLE        = 0.02;
  localparam realtime POLL          = 0.01;
  localparam int      REPORTED      = 20;
  localparam int      REACH_LIMIT   = 20;
  localparam int      RANDOM_CYCLES = 3000;
  localparam int      SEED          = 32'h5e0c_b3a1;

  // ---------------------------------------------------------------------------
  // Design under test and reference
  // ---------------------------------------------------------------------------

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic pd_req = 1'b0;

  logic  sleep, footer_release, precharge, ready;
  logic  ref_sleep, ref_release, ref_precharge, ref_ready, ref_request;
  mode_t ref_mode;
  mode_t dut_mode;

  sram_seq dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .pd_req     (pd_req),
    .sleep      (sleep),
    .\release   (footer_release),
    .precharge  (precharge),
    .ready      (ready)
  );

  seq_ref reference (
    .clk            (clk),
    .rst_n          (rst_n),
    .pd_req         (pd_req),
    .sleep          (ref_sleep),
    .footer_release (ref_release),
    .precharge      (ref_precharge),
    .ready          (ref_ready),
    .mode           (ref_mode),
    .request        (ref_request)
  );

  assign dut_mode = decode(dut.state);

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int      failures = 0;
  int      checks   = 0;
  int      cycles   = 0;
  bit      started  = 1'b0;
  mode_t   last_mode = ILLEGAL;
  realtime last_edge = 0.0;
  int      clock_hits [8][8];
  int      reset_hits [8];

  always @(posedge clk) last_edge = $realtime;

  task automatic report_failure(input string name, input string actual,
                                input string expected);
    failures++;
    if (failures <= REPORTED)
      $display("SEQ_FAIL time=%0.3f check=%s dut=%s ref=%s",
               $realtime, name, actual, expected);
  endtask

  function automatic string bit_text(input logic value);
    case (value)
      1'b0:    return "0";
      1'b1:    return "1";
      1'bz:    return "z";
      default: return "x";
    endcase
  endfunction

  task automatic expect_bit(input string name, input logic actual,
                            input logic expected);
    checks++;
    if (actual !== expected)
      report_failure(name, bit_text(actual), bit_text(expected));
  endtask

  task automatic expect_mode(input string name, input mode_t actual,
                             input mode_t expected);
    checks++;
    if (actual !== expected)
      report_failure(name, mode_name(actual), mode_name(expected));
  endtask

  function automatic bit table_arc(input mode_t from, input mode_t to);
    case (from)
      RESET:      return to == WAKE;
      WAKE:       return to == ACTIVE || to == SLEEP;
      ACTIVE:     return to == ACTIVE || to == DRAIN_1;
      DRAIN_1:    return to == DRAIN_2;
      DRAIN_2:    return to == SLEEP;
      SLEEP:      return to == POWER_DOWN;
      POWER_DOWN: return to == POWER_DOWN || to == ACTIVE;
      default:    return 1'b0;
    endcase
  endfunction

  // reference comparison, then table properties
  task automatic compare_all();
    expect_bit("sleep",     sleep,          ref_sleep);
    expect_bit("release",   footer_release, ref_release);
    expect_bit("precharge", precharge,      ref_precharge);
    expect_bit("ready",     ready,          ref_ready);
    expect_bit("req",       dut.req,        ref_request);
    expect_mode("state",    dut_mode,       ref_mode);

    if (dut_mode == RESET || dut_mode == DRAIN_1 || dut_mode == DRAIN_2 ||
        dut_mode == SLEEP)
      expect_bit("ready_low", ready, 1'b0);
    if ((dut_mode == WAKE || dut_mode == POWER_DOWN) && dut.req === 1'b1)
      expect_bit("ready_low_req", ready, 1'b0);
    if (footer_release !== 1'b1)
      expect_mode("release_low", dut_mode, POWER_DOWN);

    last_mode = dut_mode;
  endtask

  // edge samples
  initial begin : sampler
    mode_t before_mode;
    logic  before_req;
    logic  before_ready;
    logic  before_reset;

    #(PERIOD / 2 - GUARD);
    forever begin
      compare_all();
      before_mode  = dut_mode;
      before_req   = dut.req;
      before_ready = ready;
      before_reset = rst_n;

      #(2 * GUARD);
      compare_all();
      cycles++;

      // In Active, ready stays high in the cycle in which req rises and
      // falls at the next edge.
      if (before_reset === 1'b1 && rst_n === 1'b1) begin
        if (!(before_mode == RESET && dut_mode == RESET)) begin
          clock_hits[before_mode][dut_mode]++;
          checks++;
          if (!table_arc(before_mode, dut_mode))
            report_failure("arc", mode_name(dut_mode), "table");
        end
        if (before_mode == ACTIVE) begin
          expect_bit("ready_active", before_ready, 1'b1);
          expect_bit("ready_edge",   ready,        ~before_req);
        end
      end

      #(PERIOD - 2 * GUARD);
    end
  end

  // between edges, after every input change
  always @(pd_req or rst_n) begin
    if (started) begin
      #(SETTLE);
      compare_all();
    end
  end

  always @(negedge rst_n) begin
    if (started && last_mode != ILLEGAL)
      reset_hits[last_mode]++;
  end

  always @(negedge footer_release) begin
    if (started) begin
      #(POLL);
      expect_mode("release_fall", dut_mode, POWER_DOWN);
    end
  end

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------

  int unsigned random_state = SEED;

  function automatic int unsigned random_next();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  // to a phase, in grid steps, after the next rising edge
  task automatic next_edge_at(input int steps);
    @(posedge clk);
    #(steps * STEP);
  endtask

  // to a phase after the latest rising edge
  task automatic phase(input int steps);
    #(last_edge + steps * STEP - $realtime);
  endtask

  // The reference steers the stimulus, so a faulty design cannot stall it.
  // Returns just after the edge at which the reference enters the mode.
  task automatic reach(input mode_t target);
    int count;
    count = 0;
    do begin
      @(posedge clk);
      #(POLL);
      count++;
    end while (ref_mode != target && count < REACH_LIMIT);
    if (ref_mode != target)
      report_failure("stimulus", mode_name(ref_mode), mode_name(target));
  endtask

  task automatic reset_pulse(input int assert_steps, input int release_steps);
    next_edge_at(assert_steps);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    next_edge_at(release_steps);
    rst_n = 1'b1;
  endtask

  // back to Active from any mode, through Power-down if pd_req is high
  task automatic recover(input int fall_steps);
    if (pd_req) begin
      reach(POWER_DOWN);
      next_edge_at(fall_steps);
      pd_req = 1'b0;
    end
    reach(ACTIVE);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  int reset_phases   [5] = '{1, 49, 100, 151, 199};
  int release_phases [5] = '{199, 100, 1, 73, 151};
  int pulse_starts   [6] = '{1, 50, 100, 199, 150, 120};
  int pulse_widths   [6] = '{5, 100, 150, 2, 240, 79};

  initial begin : stimulus
    int choice;
    int steps;
    int width;

    // power-up with pd_req low
    #1;
    started = 1'b1;
    rst_n   = 1'b0;
    repeat (2) @(posedge clk);
    next_edge_at(73);
    rst_n = 1'b1;
    reach(ACTIVE);

    // pd_req rises and falls at every phase of the clock period
    for (int phase_steps = 1; phase_steps < STEPS; phase_steps++) begin
      next_edge_at(phase_steps);
      pd_req = 1'b1;
      reach(POWER_DOWN);
      repeat (2) @(posedge clk);
      next_edge_at(phase_steps);
      pd_req = 1'b0;
      reach(ACTIVE);
    end

    // rst_n asserted in every mode, at five phases
    for (int target = RESET; target <= POWER_DOWN; target++) begin
      for (int index = 0; index < 5; index++) begin
        case (mode_t'(target))
          RESET: begin
            reset_pulse(50, 50);
            @(posedge clk);
            #(POLL);
          end
          WAKE: begin
            reset_pulse(50, 50);
            reach(WAKE);
          end
          ACTIVE: reach(ACTIVE);
          default: begin
            next_edge_at(50);
            pd_req = 1'b1;
            reach(mode_t'(target));
          end
        endcase
        if (ref_mode != mode_t'(target))
          report_failure("stimulus", mode_name(ref_mode),
                         mode_name(mode_t'(target)));
        phase(reset_phases[index]);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        next_edge_at(release_phases[index]);
        rst_n = 1'b1;
        recover(release_phases[index]);
      end
    end

    // brown-out in Power-down, released with pd_req still high
    for (int index = 0; index < 5; index++) begin
      next_edge_at(50);
      pd_req = 1'b1;
      reach(POWER_DOWN);
      repeat (2) @(posedge clk);
      next_edge_at(reset_phases[index]);
      rst_n = 1'b0;
      repeat (3) @(posedge clk);
      next_edge_at(release_phases[index]);
      rst_n = 1'b1;
      reach(POWER_DOWN);
      repeat (3) @(posedge clk);
      recover(120);
    end

    // pd_req pulse in Wake
    for (int index = 0; index < 6; index++) begin
      reset_pulse(50, 50);
      reach(WAKE);
      phase(pulse_starts[index]);
      pd_req = 1'b1;
      #(pulse_widths[index] * STEP);
      pd_req = 1'b0;
      reach(ACTIVE);
    end

    // random pd_req toggles and rst_n pulses
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      choice = random_next() % 64;
      steps  = 1 + random_next() % (STEPS - 1);
      if (choice < 10) begin
        next_edge_at(steps);
        pd_req = ~pd_req;
      end else if (choice == 10) begin
        width = 1 + random_next() % 600;
        if ((steps + width) % STEPS == 0)
          width++;
        next_edge_at(steps);
        rst_n = 1'b0;
        #(width * STEP);
        rst_n = 1'b1;
      end else begin
        @(posedge clk);
      end
    end
    next_edge_at(100);
    pd_req = 1'b0;
    recover(100);
    repeat (2) @(posedge clk);
    #(1.0);

    // coverage and summary
    for (int from = RESET; from <= POWER_DOWN; from++)
      for (int to = RESET; to <= POWER_DOWN; to++)
        if (table_arc(mode_t'(from), mode_t'(to)))
          $display("SEQ_ARC kind=clock from=%s to=%s hits=%0d",
                   mode_name(mode_t'(from)), mode_name(mode_t'(to)),
                   clock_hits[from][to]);
    for (int from = RESET; from <= POWER_DOWN; from++)
      $display("SEQ_ARC kind=reset from=%s to=RESET hits=%0d",
               mode_name(mode_t'(from)), reset_hits[from]);
    $display("SEQ_BENCH failures=%0d checks=%0d cycles=%0d",
             failures, checks, cycles);
    $finish(0);
  end

endmodule
