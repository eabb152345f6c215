// Sequencer testbench around the row model

`timescale 1ns/1ps

module mudtagmatch_sequencer_tb;

  localparam int WAIT_CYCLES = 12;
  localparam int PASS_CYCLE = WAIT_CYCLES + 9;
  localparam int RUN_CYCLES = PASS_CYCLE + 8;
  localparam int DROP_CYCLE = WAIT_CYCLES + 4;
  localparam logic [39:0] PATTERN = 40'hAA_AAAA_AAAA;
  localparam logic [39:0] FLIP_NEAR = 40'h00_0000_0001;
  localparam logic [39:0] FLIP_FAR = 40'h80_0000_0000;
  localparam logic [39:0] PIN_WORD = 40'h0F_0F0F_0F0F;

  // The row's inputs see the sequencer through a clock-to-output delay inside
  // its input window (0.3 to 1.7 ns after CLK falls), because the RTL launches
  // at the edge itself.
  localparam real LAUNCH_NS = 0.5;

  // MISS is held 0.2 ns past the falling edge, as the row holds it and the
  // flow's constraints assume. A model that clears MISS at the edge itself
  // would otherwise race the latch that closes in the same time step.
  localparam real MISS_HOLD_NS = 0.2;

  typedef enum {
    GOOD,
    MISS_STUCK_LOW,
    MISS_STUCK_HIGH,
    MISS_LATE,
    FAR_BRANCH_A_DEAD,
    FAR_BRANCH_B_DEAD
  } fault_t;

  logic        clk = 1'b0;
  logic        test;
  fault_t      fault = GOOD;
  logic        seq_we;
  logic [39:0] seq_sl;
  logic [39:0] seq_slb;
  logic [39:0] seq_wdata;
  logic        pass;

  wire         row_we;
  wire  [39:0] row_sl;
  wire  [39:0] row_slb;
  wire  [39:0] row_wdata;
  wire         model_miss;
  wire         row_miss;
  logic        late_miss = 1'b0;
  logic        miss_seen = 1'b0;
  logic        sequencer_miss;

  int          failures = 0;
  int          reset_unknowns = 0;
  int          case_failures;
  int          cycle = 0;
  int          pass_rise_cycle;
  int          gated_rises_idle = 0;
  realtime     last_fall = -1.0;
  realtime     last_test_change = -1.0;
  string       case_name = "reset";

  // bench clock, 4 ns
  // Each falling edge time is stored before the edge, so that the launch check
  // below never races it.
  initial forever begin
    #2.0 clk = 1'b1;
    #2.0 last_fall = $realtime;
    clk = 1'b0;
  end

  // sequencer under test
  mudtagmatch_sequencer #(
    .WAIT_CYCLES (WAIT_CYCLES)
  ) dut (
    .CLK       (clk),
    .TEST      (test),
    .MISS      (sequencer_miss),
    .SEQ_WE    (seq_we),
    .SEQ_SL    (seq_sl),
    .SEQ_SLB   (seq_slb),
    .SEQ_WDATA (seq_wdata),
    .PASS      (pass)
  );

  // delay the row inputs and plant the dead far-end branches
  // Branch a of a cell conducts through SLB and the stored bit, branch b
  // through SL and its complement.
  assign #(LAUNCH_NS) row_we = seq_we;
  assign #(LAUNCH_NS) row_wdata = seq_wdata;
  assign #(LAUNCH_NS) row_sl = seq_sl & ~((fault == FAR_BRANCH_B_DEAD) ? FLIP_FAR : 40'd0);
  assign #(LAUNCH_NS) row_slb = seq_slb & ~((fault == FAR_BRANCH_A_DEAD) ? FLIP_FAR : 40'd0);

  // row model, with busy pins that TEST must override
  mudtagmatch_model row (
    .CLK       (clk),
    .WE        (1'b1),
    .TEST      (test),
    .MARGIN    (1'b0),
    .TAG       (PIN_WORD),
    .TAGB      (~PIN_WORD),
    .WDATA     (PIN_WORD),
    .SEQ_WE    (row_we),
    .SEQ_SL    (row_sl),
    .SEQ_SLB   (row_slb),
    .SEQ_WDATA (row_wdata),
    .MISS      (model_miss)
  );

  // hold MISS after the falling edge
  assign #(0.0, MISS_HOLD_NS) row_miss = model_miss;

  // move a miss past the falling edge, outside the capture window
  always @(posedge row_miss) miss_seen = 1'b1;
  always @(negedge clk) begin
    if (miss_seen) begin
      late_miss <= #0.2 1'b1;
      late_miss <= #1.2 1'b0;
    end
    miss_seen = 1'b0;
  end

  // select the MISS seen by the sequencer
  always_comb begin
    case (fault)
      MISS_STUCK_LOW: sequencer_miss = 1'b0;
      MISS_STUCK_HIGH: sequencer_miss = 1'b1;
      MISS_LATE: sequencer_miss = late_miss;
      default: sequencer_miss = row_miss;
    endcase
  end

  function automatic int unknown_bits();
    logic [121:0] outputs;
    int count;
    outputs = {seq_we, seq_sl, seq_slb, seq_wdata, pass};
    count = 0;
    for (int k = 0; k < 122; k++) begin
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) count++;
    end
    return count;
  endfunction

  task automatic fail(input string what);
    failures++;
    case_failures++;
    $display("%9.3f ns  %s: FAIL %s", $realtime, case_name, what);
  endtask

  // count unknown outputs at every sample
  task automatic sample_unknowns(input string where);
    int count;
    count = unknown_bits();
    if (count != 0) begin
      reset_unknowns += count;
      $display("%9.3f ns  %s: %0d unknown output bits %s", $realtime, case_name, count, where);
    end
  endtask

  always @(posedge clk or negedge clk) begin
    #0.01 sample_unknowns("after a clock edge");
  end

  // check that outputs change only on the falling edge or in reset
  always @(seq_we or seq_sl or seq_slb or seq_wdata or pass) begin
    if (test === 1'b1 && !(clk === 1'b0 && $realtime == last_fall))
      fail("an output changed away from a falling clock edge");
    if (test === 1'b0 && $realtime != last_test_change && $realtime != 0.0)
      fail("an output changed while TEST was low");
    if ((seq_sl & seq_slb) !== 40'd0)
      fail("SEQ_SL and SEQ_SLB both high on a bit");
  end

  // check that the gated clock is quiet while TEST is low
  always @(posedge dut.gated_clock) begin
    if (test !== 1'b1) begin
      gated_rises_idle++;
      fail("the gated clock rose while TEST was low");
    end
  end

  // expected operation of one cycle
  task automatic expected(input int number, output logic we, output logic [39:0] sl,
                          output logic [39:0] slb, output logic [39:0] wdata);
    logic [39:0] word;
    logic search;
    we = 1'b0;
    search = 1'b0;
    word = 40'd0;
    case (number - WAIT_CYCLES)
      1: begin we = 1'b1; word = PATTERN; end
      2: begin search = 1'b1; word = PATTERN; end
      3: begin search = 1'b1; word = PATTERN ^ FLIP_NEAR; end
      4: begin search = 1'b1; word = PATTERN ^ FLIP_FAR; end
      5: begin we = 1'b1; word = ~PATTERN; end
      6: begin search = 1'b1; word = ~PATTERN; end
      7: begin search = 1'b1; word = ~PATTERN ^ FLIP_NEAR; end
      8: begin search = 1'b1; word = ~PATTERN ^ FLIP_FAR; end
      default: ;
    endcase
    sl = search ? word : 40'd0;
    slb = search ? ~word : 40'd0;
    wdata = we ? word : 40'd0;
  endtask

  // check each cycle at the rising edge
  always @(posedge clk) begin
    logic we;
    logic [39:0] sl, slb, wdata;
    logic want_pass;
    if (test === 1'b1) begin
      cycle++;
      expected(cycle, we, sl, slb, wdata);
      if (seq_we !== we || seq_sl !== sl || seq_slb !== slb || seq_wdata !== wdata)
        fail($sformatf("cycle %0d: WE %b SL %h SLB %h WDATA %h, expected WE %b SL %h SLB %h WDATA %h",
                       cycle, seq_we, seq_sl, seq_slb, seq_wdata, we, sl, slb, wdata));
      want_pass = (fault == GOOD) && (cycle > PASS_CYCLE);
      if (pass !== want_pass)
        fail($sformatf("cycle %0d: PASS %b, expected %b", cycle, pass, want_pass));
      if (pass === 1'b1 && pass_rise_cycle == 0) pass_rise_cycle = cycle - 1;
    end
  end

  // check that every output is low in reset
  task automatic check_reset(input string where);
    sample_unknowns(where);
    if ({seq_we, seq_sl, seq_slb, seq_wdata, pass} !== 122'd0)
      fail($sformatf("outputs not low %s", where));
  endtask

  // raise TEST in the low phase, as the tester does
  task automatic raise_test();
    @(negedge clk);
    #0.5 last_test_change = $realtime;
    test = 1'b1;
    cycle = 0;
    pass_rise_cycle = 0;
    $display("%9.3f ns  %s: TEST rises", $realtime, case_name);
    #0.001 sample_unknowns("right after TEST rose");
  endtask

  task automatic drop_test();
    last_test_change = $realtime;
    test = 1'b0;
    $display("%9.3f ns  %s: TEST falls", $realtime, case_name);
    #0.001 check_reset("right after TEST fell");
  endtask

  task automatic start_case(input string name, input fault_t kind);
    case_name = name;
    fault = kind;
    case_failures = 0;
  endtask

  task automatic end_case();
    $display("%9.3f ns  %s: %0d failed checks", $realtime, case_name, case_failures);
  endtask

  // run one whole self-test and release TEST
  task automatic run_case(input string name, input fault_t kind);
    start_case(name, kind);
    raise_test();
    repeat (RUN_CYCLES) @(posedge clk);
    if (kind == GOOD) begin
      if (pass_rise_cycle == PASS_CYCLE)
        $display("%9.3f ns  %s: PASS rose at the falling edge of cycle %0d", $realtime,
                 case_name, pass_rise_cycle);
      else
        fail($sformatf("PASS rose at the falling edge of cycle %0d (0 for never), expected %0d",
                       pass_rise_cycle, PASS_CYCLE));
    end else if (pass_rise_cycle != 0) begin
      fail("PASS rose on a faulty row");
    end else begin
      $display("%9.3f ns  %s: PASS stayed low", $realtime, case_name);
    end
    @(negedge clk);
    #0.5 drop_test();
    repeat (2) @(posedge clk);
    check_reset("two cycles after TEST fell");
    end_case();
  endtask

  // bound the run by simulated time
  initial begin
    #20000.0;
    $display("%9.3f ns  watchdog: the bench did not finish", $realtime);
    $fatal(1);
  end

  initial begin
    // hold TEST low from time zero
    last_test_change = 0.0;
    test = 1'b0;
    $display("%9.3f ns  %s: TEST low from time zero", $realtime, case_name);
    #0.001 check_reset("at time zero");
    repeat (3) @(posedge clk);
    check_reset("with the clock running and TEST low");
    end_case();

    run_case("good", GOOD);
    run_case("miss_stuck_low", MISS_STUCK_LOW);
    run_case("miss_stuck_high", MISS_STUCK_HIGH);
    run_case("miss_late", MISS_LATE);
    run_case("far_branch_a_dead", FAR_BRANCH_A_DEAD);
    run_case("far_branch_b_dead", FAR_BRANCH_B_DEAD);

    // drop TEST in the middle of the far search, then run again
    start_case("restart_first_run", GOOD);
    raise_test();
    while (cycle < DROP_CYCLE) @(posedge clk);
    #1.0 drop_test();
    repeat (3) @(posedge clk);
    check_reset("while TEST was low between the runs");
    end_case();
    run_case("restart_second_run", GOOD);

    $display("gated clock rises while TEST was low: %0d", gated_rises_idle);
    $display("total failed checks: %0d", failures);
    $display("total unknown output bits: %0d", reset_unknowns);
    $display("bench complete");
    $finish;
  end

endmodule
