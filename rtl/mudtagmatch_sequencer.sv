// mudtagmatch self-test sequencer

module mudtagmatch_sequencer #(
  parameter int WAIT_CYCLES = 12
) (
  input  logic        CLK,
  input  logic        TEST,
  input  logic        MISS,
  output logic        SEQ_WE,
  output logic [39:0] SEQ_SL,
  output logic [39:0] SEQ_SLB,
  output logic [39:0] SEQ_WDATA,
  output logic        PASS
);

  // Alternating bits write every cell both ways across the two words. Bit 39
  // and bit 0 differ, so the end searches of one word use opposite branches,
  // and the complement word uses the other branch of each end cell.
  localparam logic [39:0] PATTERN = 40'hAA_AAAA_AAAA;
  localparam logic [39:0] FLIP_NEAR = 40'h00_0000_0001;
  localparam logic [39:0] FLIP_FAR = 40'h80_0000_0000;

  // cycle numbers, counted by rising edges of the gated clock
  localparam int WRITE_TRUE = WAIT_CYCLES + 1;
  localparam int MATCH_TRUE = WAIT_CYCLES + 2;
  localparam int NEAR_TRUE = WAIT_CYCLES + 3;
  localparam int FAR_TRUE = WAIT_CYCLES + 4;
  localparam int WRITE_COMPLEMENT = WAIT_CYCLES + 5;
  localparam int MATCH_COMPLEMENT = WAIT_CYCLES + 6;
  localparam int NEAR_COMPLEMENT = WAIT_CYCLES + 7;
  localparam int FAR_COMPLEMENT = WAIT_CYCLES + 8;
  localparam int VERDICT = WAIT_CYCLES + 9;
  localparam int FINISHED = WAIT_CYCLES + 10;
  localparam int COUNT_BITS = $clog2(FINISHED + 2);

  logic                  gated_clock;
  logic [COUNT_BITS-1:0] cycle;
  logic [COUNT_BITS-1:0] upcoming;
  logic [COUNT_BITS-1:0] checked;
  logic                  miss_held;
  logic                  miss_result;
  logic                  failed;

  logic                  next_write;
  logic                  next_search;
  logic [39:0]           next_word;
  logic                  check_now;
  logic                  expect_miss;
  logic                  result_wrong;

  // gate the clock with TEST
  sg13g2_lgcp_1 clock_gate (
    .GCLK (gated_clock),
    .CLK  (CLK),
    .GATE (TEST)
  );

  // hold MISS through precharge
  always_latch begin
    if (!TEST) miss_held <= 1'b0;
    else if (gated_clock) miss_held <= MISS;
  end

  // read the held result
  always_ff @(posedge gated_clock or negedge TEST) begin
    if (!TEST) miss_result <= 1'b0;
    else miss_result <= miss_held;
  end

  // decode the next cycle's operation
  always_comb begin
    upcoming = cycle + 1'b1;
    next_write = 1'b0;
    next_search = 1'b0;
    next_word = '0;
    case (upcoming)
      WRITE_TRUE: begin
        next_write = 1'b1;
        next_word = PATTERN;
      end
      MATCH_TRUE: begin
        next_search = 1'b1;
        next_word = PATTERN;
      end
      NEAR_TRUE: begin
        next_search = 1'b1;
        next_word = PATTERN ^ FLIP_NEAR;
      end
      FAR_TRUE: begin
        next_search = 1'b1;
        next_word = PATTERN ^ FLIP_FAR;
      end
      WRITE_COMPLEMENT: begin
        next_write = 1'b1;
        next_word = ~PATTERN;
      end
      MATCH_COMPLEMENT: begin
        next_search = 1'b1;
        next_word = ~PATTERN;
      end
      NEAR_COMPLEMENT: begin
        next_search = 1'b1;
        next_word = ~PATTERN ^ FLIP_NEAR;
      end
      FAR_COMPLEMENT: begin
        next_search = 1'b1;
        next_word = ~PATTERN ^ FLIP_FAR;
      end
      default: ;
    endcase
  end

  // decode the expected result of the previous cycle
  always_comb begin
    checked = cycle - 1'b1;
    check_now = 1'b0;
    expect_miss = 1'b0;
    case (checked)
      MATCH_TRUE, MATCH_COMPLEMENT: check_now = 1'b1;
      NEAR_TRUE, FAR_TRUE, NEAR_COMPLEMENT, FAR_COMPLEMENT: begin
        check_now = 1'b1;
        expect_miss = 1'b1;
      end
      default: ;
    endcase
    result_wrong = check_now && (miss_result != expect_miss);
  end

  // step the test on the falling edge
  always_ff @(negedge gated_clock or negedge TEST) begin
    if (!TEST) begin
      cycle <= COUNT_BITS'(1);
      failed <= 1'b0;
      PASS <= 1'b0;
    end else begin
      if (cycle != COUNT_BITS'(FINISHED)) cycle <= upcoming;
      failed <= failed | result_wrong;
      if (cycle == COUNT_BITS'(VERDICT)) PASS <= !(failed | result_wrong);
    end
  end

  // launch the row inputs on the falling edge
  always_ff @(negedge gated_clock or negedge TEST) begin
    if (!TEST) begin
      SEQ_WE <= 1'b0;
      SEQ_SL <= '0;
      SEQ_SLB <= '0;
      SEQ_WDATA <= '0;
    end else begin
      SEQ_WE <= next_write;
      SEQ_SL <= next_search ? next_word : '0;
      SEQ_SLB <= next_search ? ~next_word : '0;
      SEQ_WDATA <= next_write ? next_word : '0;
    end
  end

endmodule
